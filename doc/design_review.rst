Design review
=============

Each finding of the plan's reviews, with its failing case, severity, fix and the run that covers it.
The figures that each run gives, and what is still missed, are in the README's results table and
in ``signoff/pending``.

====  ========  =========================================================  =============================================  =================================================================
Item  Severity  Failing case                                               Fix                                            Covered by
====  ========  =========================================================  =============================================  =================================================================
R1    serious   parabolic gate string clips at vss at 1.62 V               five tanh steering pairs on threshold strings  vga_gain at every corner: monotonic law, span in the datasheet's table
R2    serious   gain law moves with temperature against a fixed window     width and spacing both I*R of one current      vga_gain at every corner and at the crossings (see R14, R22)
R3    serious   PTAT set-point drifts -2.2 and +1.5 dB                     set-point from the bandgap by poly ratios      regulation at every corner; startup prints vbg
R4    serious   AC-coupled input needs 2 ms to start                       DC-coupled input, vcm brought out              startup (fast and slow ramps), loop
R5    serious   DC offset amplified by 39 dB saturates the output          offset servo in vga_amp                        loop offset_mv; regulation offset per level; stability servo loop
R6    minor     detector ripple 0.15 dB peak-to-peak gain modulation       second pole at or below 1 MHz                  loop gain_mod_db, vc ripple times 42 dB/V
R7    minor     3.5 % bandwidth margin at ss_cold                          each pole at 31 MHz or more at typical         vga_ac at every corner with the core extracted
R8    minor     window top 1 dB below tap 0                                tap 0 at +39 dB                                vga_gain prints the window ends; regulation at 4 mVpp
R9    minor     local slope swings 0.2 to 1.5 times its mean               pole rule sized for 105 kHz                    settling at every corner; vga_gain prints the local slopes; model prints f_u and phase margin at every level
R10   minor     CPU count of CI incomplete                                 time the first whole-loop deck                 README timings; the run time of each bench in the CI log
R11   minor     reset discards the production trim                         trim_load tied high follows the pins           logic bench (reset, then load); regulation loads its code
R12   serious   integrator op-amp near triode at the detector output       input range and 72 dB of gain at every corner  stability: integrator_dc_gain row at the in-loop bias; loop, function
R13   serious   absolute gain moves 8.5 dB over corners                    gain-setting products PTAT over poly           vga_gain gain_top_db, gain_bottom_db; regulation at 4 and 224 mVpp
R14   serious   weighting width follows kT/q                               width and spacing from one quantity            vga_gain at every corner and at the crossings
R15   serious   noise 33.7 nV/rtHz at tt, 42.4 at ff_hot                   tap stage gain of 10 or more                   vga_ac at every corner, core extracted, with its contributors
R16   serious   settling tested only at mid-range                          steps at 4, 30 and 112 mVpp, both ways         settling: three step pairs at every corner
R17   serious   no run shows acquisition from power-up                     acquisition runs with no preset                acquisition: acquisition_error and acquisition_time rows
R18   serious   gain changes step the output offset                        servo corner 60 kHz or more                    regulation: output_offset row on the mismatch samples; stability
R19   minor     integrator bench biased away from its loop point           benches instantiate their drivers              stability and detector instantiate the blocks that drive them
R20   minor     README's first command failed on a fresh clone             the command sets up what it uses               make loop on a clean clone
R21   serious   loop budget used an ideal detector's scale                 f_u from the measured detector sensitivity     detector prints D; settling; model fits D in the loop and prints f_u at every level
R22   serious   flat thresholds with degenerated steering do not fit       the all-PTAT set                               vga_gain at every corner and at the crossings
R23   serious   a 40 kHz servo leaves 25.7 mV after a step                 servo corner 60 kHz or more at ss_cold         vga_ac servo_corner_khz; regulation offset 20 us after a step
R24   serious   regulation budget summed to 0.525 dB                       drift 0.15 dB, level spread 0.1 dB             regulation prints setpoint_drift_db and level_spread_db
R25   minor     copied operating points contradict shared-nothing benches  block benches instantiate their drivers        stability
R26   minor     bandwidth reference gain inside the servo's high-pass      reference gain in mid-band                     vga_ac takes its reference at 1 MHz
====  ========  =========================================================  =============================================  =================================================================

Review of the signed-off macro
------------------------------

The findings R27 to R49 came from runs of the signed-off macro under conditions that no bench
used, and from reading its netlists and benches. Those marked open have no run yet; each is in
``signoff/pending`` with its failing case.

=====  ========  =======================================================  ==========================================================  ============================================================
Item   Severity  Failing case                                             Fix                                                         Covered by
=====  ========  =======================================================  ==========================================================  ============================================================
R27    serious   gain law -2.85/+1.37 dB on the samples, slope 5.4 dB/V   strong-inversion tail copies, 16 um2 steering pairs,        vga_gain on 8 samples: gain_error_mismatch (-0.97/+0.72 dB),
                                                                          ladder on 5.73 um poly, bandgap and PTAT cores sized for    slope_in_use and slope_in_use_mismatch
                                                                          matching (vbg 5.2 mV, PTAT 0.69 % sigma), pivot at 0.911
                                                                          of vbg
R28    serious   margin folded into one turn, last crossing only          phase anchored at each loop's low-frequency value, worst    tests/test_loopgain.py (-400 deg reads -220, earlier
                                                                          over every crossing, a half-turn climb fails                crossing wins); stability; model
R29    serious   start-up bench reads 0 us for a dead bandgap             whole macro on two ramps, vbg and np against ranges         startup: bias_startup, bandgap_voltage, ptat_unit; fault
                                                                                                                                      bias_startup_kick_on_pb
R30    serious   unsettled records judged as settled                      drift over 6.9 us before each judged point, bound 0.086 dB  loop, regulation (trim readings too), settling, acquisition
R31    serious   model residuals unbounded, model linear                  open                                                        open: model is still linear with unbounded vc
R32    serious   +1.86 dB at 224 mVpp and 10 MHz                          low-threshold tap pairs, cross-coupled neutralisers on      beat_high: high_beat_error at ss_cold; make edges at every
                                                                          taps 0 to 2 (half the pair's fingers, drain and source on   corner (doc/edges.rst); vga_gain gain_bottom_10mhz_db
                                                                          the far summing node), drain buses swapped row to row
R33    serious   driver 100 mV off vcm loses 4 mVpp                       vcm amplifier with a class-AB output (floating pair, 20 uA  common_mode: common_mode_error at ss_cold; make edges at
                                                                          quiescent), vcm within 3.0 mV for +-35 uA                   every corner; vga_ac vcm_move prints
R34    serious   vc runs to the supply rail                               vc clamps on the op-amp's first-stage output, about 0.16    stability: each clamp's loop, level, reach and current at
                                                                          to 0.19 and 1.36 to 1.43 V, under 1 nA at the window ends   the window ends; acquisition
R35    serious   open-loop trim ends 0.39 dB off                          closed trim, larger bandgap pair and core mirrors           tests/test_trim.py; regulation and regulation_mismatch
R36    minor     detector tails in triode at ss_cold                      low-threshold tails at low density on their own low-        detector: tails' VDS and VDSAT printed
                                                                          threshold diode
R37    minor     beat band not stated                                     band of 0.5 to 10 MHz stated; ripple filter of two real     beat_low: low_beat_modulation at ff_hot at the window's
                                                                          poles with the integrator's zero above them                 steepest slope; make edges
R38    minor     stale figures, model.py imports a bench                  figures name their run, gain_range is top minus bottom,     this table; vga_gain range_db; homagc/breaks.py
                                                                          loop breaks in homagc/breaks.py
R39    minor     leaf schematics are grids of labels                      open                                                        open: sheets not redrawn yet
R40    serious   AC coupling adds +0.60 dB at 0.5 MHz                     open: a 727 kohm feed put the corner under 50 kHz but       low_beat_error at ff_hot (about +0.19 dB); open:
                                                                          slowed the coupled gates' common mode after power-up; back  review_R40_coupling_corner
                                                                          at 290 kohm
R41    serious   window top below 37 dB at 10 MHz at ss_cold              low-threshold tap pairs; the window top at 10 MHz printed   beat_high: high_beat_error at ss_cold; vga_gain
                                                                          by vga_gain                                                 gain_top_10mhz_db; make edges
R42    serious   tap stack does not fit with the common-mode range        low-threshold tap pairs, steering on its replica, vcm at    vga_ac headroom prints with the gates 0.1 V either side of
                                                                          1.25 times the pivot (about 1.025 V)                        vcm; common_mode at ss_cold
R43    serious   acquisition from the bottom clamp never run              bottom-clamp run in acquisition, row at 35 us               acquisition; open: acquisition_time missed at tt and ss_cold
                                                                                                                                      (homagc:spec:acquisition_time)
R44    minor     ripple filter, droop, trim in hold, steering offset      steering pairs at 16 um2 (0.07 dB at 27 C); ripple filter   vga_gain on the samples; beat_low; the rest open
                                                                          of two real poles; droop and trim in hold open
R45    serious   CI CPU time past 200 minutes with the new runs           CPU time per bench printed by .ci/run; regulation at the    open: 665 CPU-minutes, 95.5 min on this 8-core machine in
                                                                          default step control                                        the run of 2a52a28 (ci_time in signoff/pending); .ci/run
                                                                                                                                      (scripts/cpu_time.py)
R46    serious   ADC kickback read by the detector                        open                                                        open: no sampled bench
R47    minor     repeated time stamps stop a bench                        one reader merges equal stamps, fails on backward time      tests/test_spice.py; every whole-loop bench
R48    serious   what follows the detector's tap is outside the loop      open                                                        open: no sampled bench
R49    serious   class-A drive of the ADC network                         open                                                        open: no sampled bench
R50    serious   settling takes up to 35.5 us at 1.62 V and 85 C          vga_amp's first stage on a poly divider at half the         settling_low_supply: settling_low_supply_hot at every corner
                                                                          supply, tails and sources at quarter density                at 1.62 V and 85 C
=====  ========  =======================================================  ==========================================================  ============================================================

Cases of the second reading
---------------------------

A second reading of the plan raised three cases, which are R16 to R18 above. Each held for the
plan, and each now has its run.

Settling only at mid-range (R16)
  The plan let f_u fall to 11 kHz where the local slope is low, and the bench stepped only
  between 30 and 60 mVpp. The settling bench now steps 4 to 8, 30 to 60 and 112 to 224 mVpp both
  ways at every corner, and vga_gain prints the local slope at the gains for 4 and 224 mVpp, which
  stays above half its mean at every corner and crossing. The 4 to 8 mVpp pair sits where the
  slope is lowest at ss_cold.

No acquisition from power-up or from a saturated control voltage (R17)
  Every loop run started with vc preset. The acquisition bench starts with no preset: a supply
  ramp with 4 mVpp and with 224 mVpp present, and 224 mVpp arriving after vc has run to its top
  limit with no input. Rows of our own hold the final error within the function row's bound and
  the time within 100 us.

Output offset stepped by each gain change (R18)
  A tap change moves the output's DC level by about 126 mV sigma, and a slow servo cannot clear
  it in 20 us. The servo's corner is now 70 kHz or more at ss_cold, and the regulation bench
  prints the output offset, settled and 20 us after each level step, on every mismatch sample,
  with a row of our own at 20 mV.
