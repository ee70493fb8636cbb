Design review
=============

Each finding of the plan's reviews, with its failing case, severity, fix and the run that covers it.
"Open" means that the covering run exists and shows the fault; the row it fails stands in
``signoff/pending`` with its figure. Figures are from the schematic, made by the sign-off run
named in the README.

====  ========  =========================================================  =============================================  =================================================================
Item  Severity  Failing case                                               Fix                                            Covered by
====  ========  =========================================================  =============================================  =================================================================
R1    serious   parabolic gate string clips at vss at 1.62 V               five tanh steering pairs on threshold strings  vga_gain at every corner: monotonic law, 41.6 dB at tt
R2    serious   gain law moves with temperature against a fixed window     width and spacing both I*R of one current      vga_gain: 46.2 dB, -1.43/+1.27 dB at ss_cold (missed, see R14)
R3    serious   PTAT set-point drifts -2.2 and +1.5 dB                     set-point from the bandgap by poly ratios      regulation at every corner; startup prints vbg
R4    serious   AC-coupled input needs 2 ms to start                       DC-coupled input, vcm brought out              startup (fast and slow ramps), loop
R5    serious   DC offset amplified by 39 dB saturates the output          offset servo in vga_amp                        loop offset_mv; regulation offset per level; stability servo loop
R6    minor     detector ripple 0.15 dB peak-to-peak gain modulation       second pole at or below 1 MHz                  loop gain_mod_db: 0.010 dB at tt
R7    minor     3.5 % bandwidth margin at ss_cold                          each pole at 31 MHz or more at typical         vga_ac at every corner: 27.6 MHz at ss_cold
R8    minor     window top 1 dB below tap 0                                tap 0 at +39 dB                                regulation at 4 mVpp (missed at every corner, see R13)
R9    minor     local slope swings 0.2 to 1.5 times its mean               pole rule sized for 105 kHz                    settling at every corner; the model is not built yet
R10   minor     CPU count of CI incomplete                                 time the first whole-loop deck                 README timings; the run time of each bench in the CI log
R11   minor     reset discards the production trim                         trim_load tied high follows the pins           logic bench (reset, then load); regulation loads its code
R12   serious   integrator op-amp near triode at the detector output       input range and 72 dB of gain at every corner  stability: 27 dB of DC gain at tt, 0 dB at ss_cold; regulation: open
R13   serious   absolute gain moves 8.5 dB over corners                    gain-setting products PTAT over poly           vga_gain, regulation at 4 and 224 mVpp: open
R14   serious   weighting width follows kT/q                               width and spacing from one quantity            vga_gain at every corner: open
R15   serious   noise 33.7 nV/rtHz at tt, 42.4 at ff_hot                   tap stage gain of 10 or more                   vga_ac at every corner: open
R16   serious   settling tested only at mid-range                          steps at 4, 30 and 112 mVpp, both ways         settling: three step pairs at every corner
R17   serious   no run shows acquisition from power-up                     acquisition runs with no preset                no acquisition bench yet (pending)
R18   serious   gain changes step the output offset                        servo corner 60 kHz or more                    regulation: offsets up to 29 mV on mismatch samples; open
R19   minor     integrator bench biased away from its loop point           benches instantiate their drivers              stability instantiates the whole macro
R20   minor     README's first command failed on a fresh clone             the command sets up what it uses               make loop on a clean clone
R21   serious   loop budget used an ideal detector's scale                 f_u from the measured detector sensitivity     settling; the model is not built yet
R22   serious   flat thresholds with degenerated steering do not fit       the all-PTAT set                               vga_gain at every corner: open
R23   serious   a 40 kHz servo leaves 25.7 mV after a step                 servo corner 60 kHz or more at ss_cold         stability: servo crossover 31 kHz at tt; open
R24   serious   regulation budget summed to 0.525 dB                       drift 0.15 dB, level spread 0.1 dB             regulation, regulation_mismatch: open
R25   minor     copied operating points contradict shared-nothing benches  block benches instantiate their drivers        stability
R26   minor     bandwidth reference gain inside the servo's high-pass      reference gain in mid-band                     vga_ac: open
====  ========  =========================================================  =============================================  =================================================================
