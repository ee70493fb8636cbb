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

* tap-pair and cascode headroom, output offset
op
let tap0_vds = v(xvga.sp) - v(xvga.i0)
let cascode_vds = v(xvga.xamp.lp) - v(xvga.sp)
let out_offset = (v(outp) - v(outn))*1000
let out_cm = (v(outp) + v(outn))/2
echo "tap0_vds_v = $&tap0_vds"
echo "cascode_vds_v = $&cascode_vds"
echo "out_offset_mv = $&out_offset"
echo "out_cm_v = $&out_cm"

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

* every device's contribution for vga_ac.py, which groups them by block
print all > noise_contrib.txt

* input-referred spectrum, each point over the differential gain of an AC run on the same points
ac dec 10 1e3 1e8
let gdiff = mag(v(outp)-v(outn))
noise v(outp,outn) Vdp dec 10 1e3 1e8
* The 1 MHz summary point above made noise1 alone, so this sweep's spectrum is noise2.
setplot noise2
let input_nv = onoise_spectrum/ac2.gdiff*1e9
wrdata noise_spectrum.txt input_nv

* tap stack headroom with the driver's common mode 0.1 V below and above vcm, over the window
* The least tail headroom is VDS minus VDSAT over the six tail copies. The least tap VDS counts
* only taps whose tail carries 2 uA or more, since an off pair's drain can sit anywhere.
* It runs last, since each analysis here takes a plot number.
op
let vcm_now = v(vcm)
set vcm_nominal = "$&vcm_now"
foreach offset -0.1 0.1
  alter Vdp dc = $offset
  alter Vdn dc = $offset
  if $offset lt 0
    set side = low
  else
    set side = high
  end
  set tail_least = 10
  set tap_least = 10
  foreach vc_now 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
    alter Vc dc = $vc_now
    op
    if $vc_now eq 1.30
      let gate_cm = (v(inp) + v(inn))/2 - $vcm_nominal
      let vcm_move = (v(vcm) - $vcm_nominal)*1000
      echo "gate0_offset_{$side}_v = $&gate_cm"
      echo "vcm_move_{$side}_mv = $&vcm_move"
    end
    foreach k 0 1 2 3 4 5
      let tail_id = @m.xvga.xinterp.xnt{$k}.msky130_fd_pr__nfet_01v8[id]
      let tail_headroom = @m.xvga.xinterp.xnt{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xvga.xinterp.xnt{$k}.msky130_fd_pr__nfet_01v8[vdsat]
      let tap_vds = v(xvga.sp) - v(xvga.i{$k})
      if tail_headroom lt $tail_least
        set tail_least = "$&tail_headroom"
        set tail_where = "$k"
        set tail_vc = $vc_now
      end
      if (tail_id ge 2e-6) & (tap_vds lt $tap_least)
        set tap_least = "$&tap_vds"
        set tap_where = "$k"
        set tap_vc = $vc_now
      end
    end
  end
  echo "tail_headroom_{$side}_v = $tail_least"
  echo "tail_headroom_{$side}_tap = $tail_where"
  echo "tail_headroom_{$side}_vc = $tail_vc"
  echo "tap_vds_{$side}_v = $tap_least"
  echo "tap_vds_{$side}_tap = $tap_where"
  echo "tap_vds_{$side}_vc = $tap_vc"
end
.endc
.end
