HOMAGC whole loop at the beat band's low edge, 0.5 MHz, driver at vcm
.param beat_hz=5e5 cm_shift=0
.include $ROOT/benches/edges.spice

.control
* the gain law at the beat over the window in 50 mV steps, as vga_gain sweeps it, with vc held
* The vectors live in the const plot, so that each AC run's own plot sees them.
setplot const
let law_vc = vector(21)/20 + 0.3
let law_gain = vector(21)
let k = 0
while k < 21
  alter vhold dc = law_vc[k]
  ac lin 1 $beat_hz $beat_hz
  let law_gain[k] = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let k = k + 1
end
let law_slopes = vector(20)
let k = 0
while k < 20
  let law_slopes[k] = (law_gain[k+1]-law_gain[k])/0.05
  let k = k + 1
end
let steepest = vecmax(law_slopes)
echo "steepest_slope_db_per_v = $&steepest"
.endc
.end
