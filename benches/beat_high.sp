HOMAGC whole loop at the beat band's high edge, 10 MHz, driver at vcm
.param beat_hz=1e7 cm_shift=0
.include $ROOT/benches/edges.spice
.end
