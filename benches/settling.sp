HOMAGC settling after 6 dB input steps, 4 to 8, 30 to 60 and 112 to 224 mVpp, up and down

* Steps fall on zero crossings of the 2 MHz input. homagc/loop.py holds the same schedule.
vamp amp 0 pwl(0 4m
+ 50u 4m 50.002u 8m
+ 90u 8m 90.002u 4m
+ 130u 4m 130.002u 30m
+ 170u 30m 170.002u 60m
+ 210u 60m 210.002u 30m
+ 250u 30m 250.002u 112m
+ 280u 112m 280.002u 224m
+ 320u 224m 320.002u 112m)

.include $ROOT/benches/settling.spice
.end
