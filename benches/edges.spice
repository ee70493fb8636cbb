* Whole loop at one level, beat and driver common mode, for the common_mode and beat benches
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice
.include $ROOT/benches/fixture.spice

* The including deck or the rows set level (Vpp), beat_hz and cm_shift.
.param fbeat={beat_hz} cm_offset={cm_shift}
vshift shift 0 {cm_shift}
vamp amp 0 {level}
vbeat beat 0 {fbeat}

* start near the control voltage for the level, about -23 mV/dB from 0.81 V at 30 mVpp
.ic v(rssi)={0.81 - 0.46*log10(level/0.03)}

* After the transient, vc is held through rhold for the gain law's local slope, with the input
* driven by the AC currents. Both are open during the transient.
rhold rssi hold 1e12
vhold hold 0 0
iac_p 0 inp dc 0 ac 1m
iac_n 0 inn dc 0 ac -1m

* 50 points a beat period
.tran {0.02/fbeat} 40u

.control
set num_threads=1

* Trapezoidal integration: under Gear the detector's AC-coupled gates drifted 1.5 mV below their
* bias through the coupling resistors, and with the driver 100 mV off vcm the loop settled 0.37 dB
* low at ss_cold (0.11 dB at reltol 1e-4). Gear does not conserve charge when the step changes.
* No code is loaded here, so the register's gated clock, whose flops made Gear the default, stays still.
option method=trap

save v(outp) v(outn) v(rssi) v(vcm) v(beat) v(shift) v(amp)
run
let beat_hz = v(beat)[0]
let cm_shift_v = v(shift)[0]
let level_vpp = v(amp)[0]
echo "beat_hz = $&beat_hz"
echo "cm_shift_v = $&cm_shift_v"
echo "level_vpp = $&level_vpp"
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
let vcm_wave = v(vcm)
wrdata edges_wave.txt vout vc_wave vcm_wave
meas tran vc_end avg v(rssi) from=38u to=40u

* gain law 10 mV either side of the settled vc, at the beat
* Each analysis opens a plot of its own, so the values cross over as variables.
let vc_low = vc_end - 0.01
let vc_high = vc_end + 0.01
set vc_low = "$&vc_low"
set vc_high = "$&vc_high"
set beat_hz = "$&beat_hz"
save all
alter rhold = 1
alter vhold dc = $vc_low
ac lin 1 $beat_hz $beat_hz
let gain_low = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set gain_low = "$&gain_low"
alter vhold dc = $vc_high
ac lin 1 $beat_hz $beat_hz
let gain_high = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let slope = (gain_high - $gain_low)/0.02
echo "local_slope_db_per_v = $&slope"
.endc
