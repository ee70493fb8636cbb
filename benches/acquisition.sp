HOMAGC acquisition with no control-voltage preset: power-up at 4 and 224 mVpp, 224 mVpp on the top clamp, 4 mVpp on the bottom clamp
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice
.include $ROOT/benches/fixture.spice

vamp amp 0 pwl(0 4m 1 4m)

.control
set num_threads=1
save v(outp) v(outn) v(rssi)

* supply from 0 V at 1 us to the corner's value at 6 us, reset released after the ramp
* acquisition.py holds the same event times.
let supply_v = @vsupply[dc]
let ramp_low = -supply_v
alter @vramp[pwl] = [ 0 $&ramp_low 1e-6 $&ramp_low 6e-6 0 ]
alter @vrst[pwl] = [ 0 0 8e-6 0 8.002e-6 1 ]

* power-up with 4 mVpp
tran 10n 70u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata acquisition_ramp4.txt vout vc_wave

* power-up with 224 mVpp
alter @vamp[pwl] = [ 0 0.224 1 0.224 ]
tran 10n 70u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata acquisition_ramp224.txt vout vc_wave

* supply steady and no input, so vc starts on its top clamp, then 224 mVpp at 5 us
* vc overshoots toward its bottom clamp and walks back at the integrator's rate, so the record
* runs 50 us for its end to be judged settled.
alter @vramp[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 1e-6 0 1.002e-6 1 ]
alter @vamp[pwl] = [ 0 0 5e-6 0 5.002e-6 0.224 1 0.224 ]
tran 10n 50u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata acquisition_overload.txt vout vc_wave

* a strong frame of 800 mVpp takes vc to its bottom clamp, then 4 mVpp at 8 us
alter @vamp[pwl] = [ 0 0.8 8e-6 0.8 8.002e-6 0.004 1 0.004 ]
tran 10n 70u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata acquisition_bottom.txt vout vc_wave
.endc
.end
