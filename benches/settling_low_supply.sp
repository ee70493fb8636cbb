HOMAGC settling after 6 dB input steps at 4 to 8 and 112 to 224 mVpp, up and down, each level held 60 us

* The rows run this deck at 1.62 V and 85 C, where the loop once took 37 us; every level is held
* long enough for such a loop to settle before the step that follows it is judged. The step from
* 4 to 112 mVpp only moves the loop to the upper level. homagc/loop.py holds the same schedule.
vamp amp 0 pwl(0 4m
+ 50u 4m 50.002u 8m
+ 110u 8m 110.002u 4m
+ 170u 4m 170.002u 112m
+ 240u 112m 240.002u 224m
+ 300u 224m 300.002u 112m)

.include $ROOT/benches/settling.spice
.end
