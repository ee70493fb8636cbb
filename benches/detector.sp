Detector balance, sensitivity and output common mode at 2 MHz, trim code 8
.include $ROOT/spice/vga.spice

V1 vdd 0 {vdd}
Xbias vdd 0 vbg vcm vpiv nb pb np bias

* driver following vcm, 100 ohm per side
* vamp is the differential input in Vpp. The control section sets its steps once the gain is known.
vamp amp 0 pwl(0 0 1 0)
Ecm drive_cm 0 vcm 0 1
Bsp drive_p drive_cm v = 0.25*v(amp)*sin(4e6*pi*time)
Bsn drive_n drive_cm v = -0.25*v(amp)*sin(4e6*pi*time)
Vac_p srcp drive_p dc 0 ac 0.5
Vac_n srcn drive_n dc 0 ac -0.5
Rsp srcp inp 100
Rsn srcn inn 100

* fixed gain near the 30 mVpp operating point
Vc vc 0 0.75
Xvga vdd 0 inp inn vcm vc vpiv nb pb np outp outn vga
Clp outp 0 1p
Cln outn 0 1p

* detector and its set-point at code 8
* The integrator is left off. In the loop its input resistors carry no DC current at balance,
* and without the loop it would rail and pull dp through Cint at every level step.
Xdet vdd 0 outp outn spp spn nb pb dp dn det
Xsetpoint vdd 0 vbg nb 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 spp spn setpoint

.control
set num_threads=1
save v(outp) v(outn) v(dp) v(dn) v(xdet.gp) v(xdet.gn) v(vdd) v(xdet.sm) v(xdet.sr)
+ @m.xdet.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdet.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* VGA gain at 2 MHz sets the input for 250 mVpp out
ac lin 1 2e6 2e6
let gain = abs(v(outp)-v(outn))
let vga_gain_db = db(gain)
let coupled_2m = db(v(xdet.gp)-v(xdet.gn))-db(v(outp)-v(outn))
set coupled_ref = $&coupled_2m
let vin = 0.25/gain
let lo = vin*0.891
let hi = vin*1.122
set vga_db = $&vga_gain_db
set vin = $&vin
set lo = $&lo
set hi = $&hi

* tails' saturation voltage at the operating point
let vdsat_main = @m.xdet.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vdsat_replica = @m.xdet.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set vdsat_main = $&vdsat_main
set vdsat_replica = $&vdsat_replica
destroy all

* AC coupling corner, 3 dB under the coupling's gain at 2 MHz, and its loss at the beat band's low edge
* The replica is DC, so the loop lifts the output by the loss at 0.5 MHz against the trim's 2 MHz.
ac dec 50 1e3 2e6
let coupled = db(v(xdet.gp)-v(xdet.gn))-db(v(outp)-v(outn)) - $coupled_ref
meas ac coupling_corner_hz when coupled=-3
meas ac coupled_500k find coupled at=5e5
let coupling_khz = coupling_corner_hz/1000
let coupling_loss_500k = -coupled_500k
set coupling_khz = $&coupling_khz
set coupling_loss_500k = $&coupling_loss_500k
destroy all

* three levels 1 dB apart, 8 us each after 8 us of settling
alter @vamp[pwl] = [ 0 $vin 8u $vin 8.01u $lo 16u $lo 16.01u $hi 24u $hi ]
tran 5n 24u
let vout = v(outp)-v(outn)
let err = v(dp)-v(dn)
let cm = 0.5*(v(dp)+v(dn))
let vds_main_wave = v(vdd)-v(xdet.sm)
let vds_replica_wave = v(vdd)-v(xdet.sr)
meas tran vpp_mid pp vout from=6u to=8u
meas tran err_mid avg err from=6u to=8u
meas tran cm_mid avg cm from=6u to=8u
meas tran vds_main avg vds_main_wave from=6u to=8u
meas tran vds_replica avg vds_replica_wave from=6u to=8u
meas tran vpp_lo pp vout from=14u to=16u
meas tran err_lo avg err from=14u to=16u
meas tran vpp_hi pp vout from=22u to=24u
meas tran err_hi avg err from=22u to=24u

* least-squares line of dp-dn against ln(vpp)
let x = vector(3)
let y = vector(3)
let x[0] = ln(vpp_lo)
let x[1] = ln(vpp_mid)
let x[2] = ln(vpp_hi)
let y[0] = err_lo
let y[1] = err_mid
let y[2] = err_hi
let xm = mean(x)
let ym = mean(y)
let slope = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
let balance = exp(xm - ym/slope)
let balance_mvpp = balance*1000
let balance_error_db = 20*log10(balance/0.25)
let sensitivity_mv = slope*1000
let error_mid_mv = err_mid*1000
echo "balance_mvpp = $&balance_mvpp"
echo "balance_error_db = $&balance_error_db"
echo "sensitivity_mv = $&sensitivity_mv"
echo "common_mode_v = $&cm_mid"
echo "error_mid_mv = $&error_mid_mv"
echo "vga_gain_db = $vga_db"
echo "coupling_khz = $coupling_khz"
echo "coupling_loss_500k_db = $coupling_loss_500k"
echo "tail_vds_main_v = $&vds_main"
echo "tail_vdsat_main_v = $vdsat_main"
echo "tail_vds_replica_v = $&vds_replica"
echo "tail_vdsat_replica_v = $vdsat_replica"
.endc
.end
