HOMAGC whole loop with the driver's common mode off vcm, 2 MHz
.param beat_hz=2e6
.include $ROOT/benches/edges.spice
.end
