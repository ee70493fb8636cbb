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
ac dec 50 1e4 1e9
let g = abs(v(outp)-v(outn))
let gdb = db(g)
let glow = gdb[0]
meas ac f3db when gdb = glow-3 fall=1
let bw = f3db/1e6
echo "bw_mhz = $&bw"
let g1m = g[100]

* output noise over the differential gain, the driver pair held as one 1 V input
noise v(outp,outn) Vdp dec 10 1e5 1e7
setplot noise1
let nv = onoise_spectrum[10]/ac1.g1m*1e9
echo "noise_nv = $&nv"
.endc
.end
