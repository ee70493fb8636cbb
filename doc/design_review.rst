Design review
=============

Each finding of the plan's review, with its failing case, severity, fix and the run that covers it.
A "not run yet" entry means that the covering bench does not exist in the tree.

=====  ========  ===========================================================  ==========================================  =====================
Item   Severity  Failing case                                                 Fix                                         Covered by
=====  ========  ===========================================================  ==========================================  =====================
R1     serious   parabolic gate string clips at vss at 1.62 V                 five tanh steering pairs on a poly string   vga_gain (not run yet)
R2     serious   gain law moves with temperature against a fixed window       width and spacing both I*R of one current   vga_gain (not run yet)
R3     serious   PTAT set-point drifts -2.2 and +1.5 dB                       set-point from the bandgap by poly ratios   regulation (not run yet)
R4     serious   AC-coupled input needs 2 ms to start                         DC-coupled input, vcm brought out           startup, loop
R5     serious   DC offset amplified by 39 dB saturates the output            offset servo, corner at most 20 kHz         loop offset (not run yet)
R6     minor     detector ripple 0.15 dB peak-to-peak gain modulation         second pole at or below 1 MHz               loop gain_mod_db (not run yet)
R7     minor     3.5 % bandwidth margin at ss_cold                            each pole at 31 MHz or more at typical      vga_ac (not run yet)
R8     minor     window top 1 dB below tap 0                                  tap 0 at +39 dB                             regulation (not run yet)
R9     minor     local slope swings 0.2 to 1.5 times its mean                 pole rule sized for 105 kHz                 model, settling (not run yet)
R10    minor     CPU count of CI incomplete                                   time the first whole-loop deck              CI log (not run yet)
R11    minor     reset discards the production trim                           trim_load tied high follows the pins        logic bench (not run yet)
=====  ========  ===========================================================  ==========================================  =====================
