VGA bandwidth and input noise at maximum gain
.include $ROOT/spice/vga.spice

V1 vdd 0 {vdd}
Xbias vdd 0 vbg vcm vpiv nb pb np bias

* driver following vcm, 100 ohm per side
Esp dp 0 vol='v(vcm)'
Vdp srcp dp dc 0 ac 0.5
Esn dn 0 vol='v(vcm)'
Vdn srcn dn dc 0 ac -0.5
Rsp srcp inp 100
Rsn srcn inn 100

* window top
Vc vc 0 1.3
Xvga vdd 0 inp inn vcm vc vpiv nb pb np outp outn vga
Clp outp 0 1p
Cln outn 0 1p

* next stage: the detector with its set-point at code 8
Xdet vdd 0 outp outn spp spn nb pb dp dn det
Xsetpoint vdd 0 vbg nb 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 spp spn setpoint

.control
set num_threads=1
ac dec 50 1e3 1e9
let gdb = db(v(outp)-v(outn))
let tapdb = db(v(xvga.xamp.lp)-v(xvga.xamp.ln))
let firstdb = db(v(xvga.xamp.o1n)-v(xvga.xamp.o1p)) - tapdb
let seconddb = gdb - tapdb - firstdb

* reference gain in mid-band at 1 MHz (point 150), above the offset servo's high-pass
let mid = 150
let gain_ref = gdb[mid]
let tap_ref = tapdb[mid]
let first_ref = firstdb[mid]
let second_ref = seconddb[mid]
meas ac f3db when gdb = gain_ref-3 fall=last
meas ac fhp when gdb = gain_ref-3 rise=1
let bw = f3db/1e6
let hp = fhp/1e3
echo "gain_db = $&gain_ref"
echo "bw_mhz = $&bw"
echo "tap_gain_db = $&tap_ref"
echo "first_stage_gain_db = $&first_ref"
echo "second_stage_gain_db = $&second_ref"
echo "servo_corner_khz = $&hp"
let g1m = 10^(gain_ref/20)

* output noise over the differential gain, the driver pair held as one 1 V input
* One summary point at 1 MHz keeps every device's contribution as its own vector.
noise v(outp,outn) Vdp lin 1 1e6 1e6 1
setplot noise1
let gain = ac1.g1m
let nv = onoise_spectrum/gain*1e9
echo "noise_nv = $&nv"

* contributors, input-referred at 1 MHz
let pair = 0
foreach dev xm0p xm0n xm1p xm1n xm2p xm2n xm3p xm3n xm4p xm4n xm5p xm5n
  let pair = pair + onoise.m.xvga.xcore.{$dev}.msky130_fd_pr__nfet_01v8^2
end
let load = 0
foreach dev xrlp xrln
  let load = load + onoise_r.xvga.xamp.{$dev}.x0.rbody^2 + onoise_r.xvga.xamp.{$dev}.x0.rhead^2
end
let ladder = onoise_rsp^2 + onoise_rsn^2
foreach dev xrp1 xrp2 xrp3 xrp4 xrp5 xrn1 xrn2 xrn3 xrn4 xrn5 xrs1a xrs1b xrs2a xrs2b xrs3a xrs3b xrs4a xrs4b xrt5a xrt5b xrt5c xrt5d
  let ladder = ladder + onoise_r.xvga.xcore.{$dev}.x0.rbody^2 + onoise_r.xvga.xcore.{$dev}.x0.rhead^2
end
let amp = 0
foreach dev xnr xdr xkp xkn xnk xm1p xm1n xt1p xt1n xm2p xm2n xt2p xt2n xcta xctb xs1tp xs1tn xstr xs2tp xs2tn
  let amp = amp + onoise.m.xvga.xamp.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xc1 xc2 xs1p xs1n xs2p xs2n
  let amp = amp + onoise.m.xvga.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xpr xp1p xp1n xl2p xl2n xl2cp xl2cn xcd xsld xslo xslr
  let amp = amp + onoise.m.xvga.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
end
foreach dev xrk xrl1p xrl1n xrd1 xrd2 xr2p xr2n xrr1 xrc1 xra1 xra2 xrca xrcb xrcc
  let amp = amp + onoise_r.xvga.xamp.{$dev}.x0.rbody^2 + onoise_r.xvga.xamp.{$dev}.x0.rhead^2
end
let rest = onoise_spectrum^2 - pair - load - ladder - amp
let pair_nv = sqrt(pair)/gain*1e9
let load_nv = sqrt(load)/gain*1e9
let ladder_nv = sqrt(ladder)/gain*1e9
let amp_nv = sqrt(amp)/gain*1e9
let rest_nv = sqrt(abs(rest))/gain*1e9
echo "noise_tap_pair_nv = $&pair_nv"
echo "noise_tap_load_nv = $&load_nv"
echo "noise_ladder_source_nv = $&ladder_nv"
echo "noise_vga_amp_nv = $&amp_nv"
echo "noise_other_nv = $&rest_nv"
.endc
.end
