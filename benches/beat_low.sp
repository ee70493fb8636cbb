HOMAGC whole loop at the beat band's low edge, 0.5 MHz, driver at vcm
.param beat_hz=5e5 cm_shift=0
.include $ROOT/benches/edges.spice
.end
