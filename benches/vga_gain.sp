VGA gain law over the control window at 2 MHz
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

Vc vc 0 0.8
Xvga vdd 0 inp inn vcm vc vpiv nb pb np outp outn vga
Clp outp 0 1p
Cln outn 0 1p

* next stage: the detector with its set-point at code 8
Xdet vdd 0 outp outn spp spn nb pb dp dn det
Xsetpoint vdd 0 vbg nb 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 spp spn setpoint

.control
set num_threads=1
let npts = 21
let vcs = vector(npts)/(npts-1) + 0.3
let gain = vector(npts)
let k = 0
while k < npts
  alter Vc dc = vcs[k]
  ac lin 1 2e6 2e6
  let gain[k] = db(v(outp)-v(outn))
  let k = k + 1
end
let xm = mean(vcs)
let ym = mean(gain)
let slope = mean((vcs-xm)*(gain-ym))/mean((vcs-xm)*(vcs-xm))
let fit = ym + slope*(vcs-xm)
let dev = gain - fit
let span = slope*(vcs[npts-1]-vcs[0])
let errlo = vecmin(dev)
let errhi = vecmax(dev)
print vcs gain dev
echo "error_db = $&errlo"
echo "error_db = $&errhi"
echo "line_span_db = $&span"

* measured span, window ends and local slope between neighbouring points
let top = gain[npts-1]
let bottom = gain[0]
let range = top - bottom
echo "range_db = $&range"
let step = vcs[1]-vcs[0]
let slopes = vector(npts-1)
let k = 0
while k < npts-1
  let slopes[k] = (gain[k+1]-gain[k])/step
  let k = k + 1
end
let smin = vecmin(slopes)
let smax = vecmax(slopes)
echo "gain_top_db = $&top"
echo "gain_bottom_db = $&bottom"
echo "slope_min_db_per_v = $&smin"
echo "slope_max_db_per_v = $&smax"
echo "slope_mean_db_per_v = $&slope"

* local slope at the gains that 4 and 224 mVpp need, and the smallest over the steps between them
* Every step whose gains overlap 0.95 to 35.9 dB counts, since the loop can sit anywhere in it.
let suse = 1e3
let k = 0
while k < npts-1
  if (gain[k+1] gt 0.95) & (gain[k] lt 35.9)
    if slopes[k] lt suse
      let suse = slopes[k]
    end
  end
  if (gain[k] le 35.9) & (gain[k+1] gt 35.9)
    let s4 = slopes[k]
    echo "slope_4mvpp_db_per_v = $&s4"
  end
  if (gain[k] le 0.95) & (gain[k+1] gt 0.95)
    let s224 = slopes[k]
    echo "slope_224mvpp_db_per_v = $&s224"
  end
  let k = k + 1
end
echo "slope_use_min_db_per_v = $&suse"

* window ends at 10 MHz, the beat band's top edge
alter Vc dc = vcs[npts-1]
ac lin 1 10e6 10e6
let top10 = db(v(outp)-v(outn))
echo "gain_top_10mhz_db = $&top10"
alter Vc dc = vcs[0]
ac lin 1 10e6 10e6
let bottom10 = db(v(outp)-v(outn))
echo "gain_bottom_10mhz_db = $&bottom10"
.endc
.end
