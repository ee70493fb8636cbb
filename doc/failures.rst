Design failures
===============

Sheet resistance of res_high_po
  The first sizing assumed about 2 kohm per square. ngspice gives about 330 ohm per square
  (0p35: 965 ohm/um plus 1.26 kohm of ends). Every length in the detector and set-point string
  was resized from the measured figures.

BSIM4 stop on one geometry
  nfet_01v8 with W=4, L=1, nf=2 stops the run with "Dsub is negative". The detector's input
  pair uses nf=1.

Shared set-point in the detector bench
  Eight detectors on one set-point moved the zero crossing to about 210 mVpp, because each
  detector loads spp/spn with 1 Mohm. The bench uses one set-point per detector, as on chip.

Bandgap at 1.2 V at ss_cold
  A 1.2 V reference fell to 1.06 V at 1.62 V and -40 C, because the unit PMOS mirror needs about
  1.45 V of gate drive for 10 uA there. The bias cell uses a Banba core with a 0.9 V output, core
  mirrors at sixteen times the unit W/L, and a separate unit diode for pb.

False operating point of the bandgap at ss_cold
  The core settled at 1.58 V and 460 uA, in the operating point and in transient, with the error
  amplifier's PMOS load deep in triode. Widening the amplifier's loads removed it.

BSIM parameter stop on the start-up device
  A W=0.42, L=20 PMOS stops the ss corner with a negative Pclm. The start-up device is W=0.5, L=8.

Long poly resistor
  res_high_po_0p35 at L=186 fails to load in ngspice. Long resistors are split into L=93 segments.

Offset servo latch in vga_amp
  The first servo latched with its integrator at vdd and 0.7 V of output offset, because the
  correction was fed back with the wrong polarity. outp is now in phase with sp.

Starved common-mode amplifier in vga_amp
  The common-mode amplifier's narrow pair on a 0.83 V reference starved its tail. It uses a wider pair.

Set-point pulled down by its string
  The first whole-loop run regulated at 181 mVpp (-2.8 dB). The bandgap output is a tap on its
  core resistor, and the set-point string's 4 uA pulled it from 0.90 to 0.65 V. The set-point cell
  now drives its string from a unity-gain two-stage buffer on vbg. The first buffer had its inputs
  swapped (positive feedback, string top at 1.77 V); the feedback now returns to the mirror's
  diode side.

Gain law moves with corner
  vga_gain at ss_cold (1.62 V, -40 C) gives 47.9 dB with -1.91/+1.84 dB of error, and at ff_hot
  36.1 dB (stand-in amplifier and bias, development run). The source degeneration of the steering
  pairs (about 16 mV) is small next to the pair's own width of about 70 mV, so the weighting width
  still follows kT/q. At ss_cold the residual PMOS diodes of the cascade need about 1.28 V, so the
  stages near their threshold leave saturation. Not fixed yet: larger degeneration with a wider
  threshold step, and a level-shifted residual diode.

Interpolator current at minimum gain
  The cascade draws Ie again at each of its four refolds, about 100 uA at minimum gain against a
  60 uA budget. Not fixed yet: a scaled replica cascade that mirrors up only the tap currents.

Noise at maximum gain
  vga_ac gives 33.6 nV/rtHz against 25 at tt. Tap 0 runs at about 5.8 uA per device with a lower
  gm/Id than planned, and the ladder, the source and vga_amp add to it. Not broken down by
  contributor yet.

Mirror fingers in the interpolator
  An nf=4 diode against an nf=1 copy gave a 10 % ratio error, compounded over four refolds to
  +2.8 dB at tap 5. The mirrors are repeated unit instances.

Trim register lost its code in the whole-circuit runs
  The regulation bench loaded code 12 at ff_hot, code 5 on one mismatch sample at ss and code 15
  on one at tt, and the register read back 8, 1 and 11. In each, one flop's master latch flipped
  at a clock edge after the load while its D input held steady, and the register fed its own
  output back through a multiplexer, so every clock edge re-captured the code. Three causes were
  found and mended. The kit's SPICE of its standard cells gives no junction areas, so the latch
  nodes held only gate and overlap capacitance; the benches now simulate the kit cells of
  trim_logic from their drawn layout, extracted with junction areas and wiring capacitance. The
  flops missed their capture with the 2 ns clock edge that the pin sees through 1 kohm, beyond
  the cell's 1.5 ns Liberty limit; a clkbuf_2 now drives the clock, as after clock-tree synthesis.
  Trapezoidal integration rang on the flops' inner nodes at each edge; the runs use Gear. With
  all three, one tt mismatch sample of eight still flipped a bit 52 us after the load, so the
  synthesis script now gates the register's clock with the kit's dlclkp_1: the flops see an edge
  only while trim_load is high and hold their state statically in between.

Temperature not applied after the trim
  The first regulation runs did the trim at 27 C and then ran the levels at 27 C as well, because
  ngspice ignores option temp inside a sourced script. The deck now sets the temperature from a
  variable that the script defines, and regulation.py fails unless the log shows both analyses at
  the intended temperatures.

Regulation at the ends of the input range
  After the production trim, 30 mVpp regulates within 0.03 dB at tt, but 4 mVpp comes out 5.7 dB
  low (vc 1.17 V) and 224 mVpp 1.9 dB high (vc 0.53 V), so the regulation row misses at tt. At
  ss_cold the loop does not regulate at all: vc stays near 0.76 V whatever the level, 4 mVpp is
  19.9 dB low and 224 mVpp 11.6 dB high. The static error grows with the distance of vc from its
  30 mVpp value, which points at the integrator's op-amp, whose NMOS input pair works near triode
  at the detector's output common mode; at ss_cold it has almost no gain. Not fixed yet: an op-amp
  whose input range holds the detector's output at every corner, with at least 72 dB of gain.

Settling of an unregulated loop
  At ss_cold the first settling bench reported every step settled within 2.5 us, because vc never
  moved, so the output followed each input step with a fixed gain. A settling time is now given
  only for a step whose final amplitude lies within the function row's 1.5 dB of 250 mVpp, and
  the bench fails the others by name.

Common-mode loop of vga_amp
  The stability bench gives the output common-mode loop 35.0 degrees at tt and 32.4 at ff_hot,
  with a crossover near 60 MHz. Its DC loop gain is 37 dB at tt, and the phase falls by about 110
  degrees near 1 to 2 MHz. Breaking the loop at the load gates instead of the sense pair gives the
  same 34.8 degrees. Not fixed yet: a compensated common-mode amplifier.

Loops that starve at ss_cold
  At 1.62 V and -40 C the stability bench shows three more faults. The vga_ctrl op-amp's PMOS
  pair at the 0.8 V pivot leaves its tail within 4 mV of the supply, so its crossover falls from
  2.1 MHz to 6.8 kHz, inside the AGC loop. The offset servo's correction pair is nearly off
  (loop gain 14 dB, crossover 0.54 kHz, against 31 kHz at tt). The integrator's op-amp has 0 dB
  of DC gain, so its output cannot go below 0.687 V. Not fixed yet.

PMOS headroom in vga_amp
  The kit's standard pfet_01v8 needs 1.1 to 1.4 V of gate drive at 10 uA in the new vga_amp. The
  servo's mirror pulled its nodes down to 0.6 V, the correction tails collapsed and the
  common-mode tail went into triode. The PMOS devices, and the wide NMOS pairs at the 0.9 V output
  common mode, are now the kit's low-threshold types.

Servo that did not integrate
  The correction pair's second gate sat on the servo's mirror diode, which passes the output
  straight through. Mid-band gain fell by about 2 dB and the servo's corner moved to 240 kHz. The
  correction pair now takes its reference from a diode of its own.

Tap load pole at 17 MHz
  About 250 fF sat on the tap load, 136 fF of it from the drains of taps 1 to 5. NMOS cascodes
  between the tap drains and the 48 kohm loads now hide that capacitance, which also leaves room
  for a tap-stage gain of 12 (R15).

Finite servo gain
  The servo's integrating node was only about 1.2 Mohm, so 0.5 mV at the input gave 6.5 mV at the
  output. A long-channel mirror (L=4) and sense pair (L=2) raise it. The servo's DC loop gain is
  still about 24, so the output offset is 2.5 to 4.1 times the input offset over the corners.

Common-mode loop at 47 degrees
  Long controlled loads put the mirror's pole near 40 MHz, close to the 12.6 MHz crossover. Each
  output load is now split into a fixed PTAT half and a short controlled half with 30 kohm of
  degeneration, which gives 78 to 82 degrees.

Output common mode at ss_cold
  The common-mode reference (a flat current into poly) fell 9 % at -40 C, to 0.78 V at the output.
  It is now poly over an NMOS diode, which gives 0.89, 0.90 and 0.86 V at tt, ss_cold and ff_hot.

Tap-stage gain over temperature
  A weak-inversion pair on a PTAT tail over poly still moves with n and with the slope factor's
  own temperature dependence: -0.64 dB at -40 C and +0.2 dB at 85 C at tap 0. vga_amp itself
  stays within 0.2 dB. This is inside the plan's allowance of about 1 dB and is not corrected.

Integrator input pair in triode (mended)
  The first cut's NMOS pair with a PMOS mirror load had its mirror diode at vdd - VSG, about
  0.67 V at ss_cold, below what a 1.45 V input needs. The integrator is now a folded cascode whose
  fold nodes sit 0.18 V below vdd (a bias current through poly), so the detector's 1.2 to 1.45 V
  common mode leaves the pair saturated at every corner.

Fold sources in triode
  Biased from the shared pb diode, the fold sources needed 0.28 to 0.40 V but had 0.2 to 0.3 V,
  and the first stage gave 64 dB. They now run from a low-density PMOS diode of their own, which
  saturates at about 0.1 V.

PMOS output driver at ss_cold
  The integrator's PMOS driver needed 1.24 V of VSG at ss_cold, which pulled the first stage's
  output to its mirror's saturation edge, and its nb sink went into triode at vc = 0.3 V at
  ff_hot. The output stage is now an NMOS driver with a low-density PMOS source.

Cascode bias at ss_cold
  With 0.35 V of I*R the integrator's cascode gate bias fell to 0.05 V at ss_cold. The drop is now
  0.18 V, with wider cascodes.

Summing-node pole
  Rint in parallel with Rcomp (270 kohm) and the summing node's capacitance made a pole near
  5 MHz, which left 52.6 degrees at ff_hot. A 50 fF lead capacitor across Rcomp cancels it.

Detector bench with the integrator attached
  Without the loop the integrator rails, and its Cint pulled dp at each level step, so the
  sensitivity read 15 mV on one side of 250 mVpp and 23 mV on the other. The detector bench
  leaves the integrator out; at balance its resistors carry no DC current.

Drift of the regulated level at ff_hot
  The first cut's +0.88 dB at ff_hot after trim was not the detector, whose balance moves only
  -0.08 dB from 27 C. It was the integrator's static error: -0.73 dB at tt, trimmed out at 27 C,
  then almost gone at ff_hot, where the old op-amp had 57 dB of gain.

Via sizes in the core's layout script
  The kit's Magic via procedures refused every via ("Via1 width must be at least 0.26um") once
  the script set units to microns, because they convert the box size as if it were in internal
  units. The script keeps internal units and gives its coordinates with a um suffix.

Contact spacing where taps cross
  Where the substrate ring and the tap rows crossed, overlapping contact areas made cut arrays
  that broke licon.2 and mcon.2 in both KLayout's and Magic's rules. Contacts now stop 0.6 um
  short of each crossing, and diffusion, li and metal1 run through.

Latch-up distance in tap 0
  The middle of tap 0's rows lay more than 15 um from the nearest substrate tap (LU.2). Vertical
  tap strips beside the bands fixed it.

Uneven gate rails
  Rails shared between rows gave the positive side of every tap pair one rail more than the
  negative side, 3 to 4 fF more on tp than on tn. Each row now has its own rail on each side, and
  the two sides differ by about 1 fF.

Noise contributors on the extracted core
  The first contributor list in vga_ac named the core's schematic devices, which the extracted
  netlist renumbers, so the deck would have failed on the drawn core. The deck now prints the
  whole noise plot to a file, and vga_ac.py groups each device's total by its place in the
  hierarchy and checks that the groups add up to the total.

Gain law over the corners (mended)
  The first cut's weighting width followed kT/q against flat thresholds, so the gain range ran
  from 39.5 dB at ff_hot to 46.2 dB at ss_cold. The interpolator now steers with weak-inversion
  pairs on PTAT thresholds, and vga_ctrl has a PTAT gain, so width and spacing scale together.

Offset at the pivot
  Drain-voltage shifts in vga_ctrl's translinear input pair, whose drains sat at 0.8 V against the
  mirror diode, plus the mirror's own error, gave 50 mV of offset at the pivot and moved the law
  by up to 1.7 dB over the corners. Cascodes on both pairs, L=4 mirrors and a reference chain
  bring it to 2 to 10 mV.

Residual mirrors in the interpolator
  PMOS copies at a different VSD from their diodes gained about 1.6 % per stage of the cascade.
  L=4 mirrors reduce it.

Standard PMOS diodes at 1.62 V
  A pfet_01v8 at 2 uA needs about 1.1 to 1.2 V of VSG at ss_cold, too much for the replica and
  tap-tail diodes. They are the kit's low-threshold PMOS.

vga_ctrl phase margin at the window top
  The Miller compensation's gm1*Rz left a loop-gain plateau, and the second stage's gm swings 4 to
  1 with vc, so the loop had 10 to 14 degrees at vc = 1.3 V. A smaller first-stage gm (tail about
  1.2 uA) with 2 pF and 10 kohm gives 70 to 76 degrees, with the crossover near 0.9 MHz.

Tap pairs in triode at ss_cold
  The tap pairs' drains (the cascode sources) sat at 0.50 V at ss_cold, which left tap 0 with
  0.17 V of VDS at maximum gain and put the window bottom's error at +1.78 dB. The cascode gate
  now sits 70 mV below vdd (a PTAT drop), which gives tap 0 at least 0.38 V at ss_cold and
  0.33 V at ff 1.62 V 85 C.

One-sided servo range
  Scaling the servo's degenerations alone left its range at -3.5 mV at ff_hot and +7 mV at
  ss_cold, because its integrating node sat at the low-threshold PMOS diode level. The correction
  pair's reference is now a replica of the pair over 0.4 V of poly, and the integrating mirror is
  degenerated, which gives +-8 to +-10 mV of input-referred range.

Noise from the servo's replica
  The replica brought the bias cell's noise and its own poly onto the correction gate, and the
  "other" noise rose from 1.6 to 5.6 nV/rtHz at tt. 5 pF on the replica node brings it to 1 nV.

First stage of vga_amp at ff 1.62 V 85 C
  The first stage's outputs hang a PTAT drop below vdd, so at ff, 1.62 V and 85 C the second
  stage's tail is left with 0.12 V and the output common mode rises to 1.15 to 1.22 V. Larger
  PMOS sources to lower the drop took them out of saturation and cost 1.5 to 2.2 dB of gain, so
  that change was not kept. Open, at a crossing that no sign-off corner holds.

Control common mode at ff 1.62 V 85 C
  vcp and vcn hung below vdd by a PTAT drop, about 0.78 V at 85 C, which at 1.62 V pushed
  vga_ctrl's output cascodes and the interpolator's replica sinks into triode; the window top fell
  to 20.4 dB. Low-threshold PMOS sources now carry the bias current and a common-mode loop holds
  the midpoint of vcp and vcn against the pivot, at 1.08 to 1.21 V at every corner and crossing.
  The loop's first sources (regular threshold, then too short) and a wrong diode ratio each
  failed on the way, by triode at ss_cold, a 9 % lower load at ff 1.62 V 85 C, and a saturated
  loop pair.

Leakage of the off tap tails at 85 C
  Each low-threshold PMOS tap-tail copy leaks about 1.3 nA at VGS = 0 at ff and 85 C, twelve
  times that in its tail, which lifted the bottom of the gain law by 1.0 to 1.3 dB at the hot
  points and made the range fall with temperature. A leakage replica now returns that current at
  each tap's sink diode.

Sag at the window top
  With evenly spaced thresholds, tap 0's saturation pulled the gain at vc = 1.3 V 0.7 to 1.0 dB
  below the fitted line at every corner. The vcp string's end steps are now uneven, tap 0 has 13
  units of tail and tap 5 has 9, which leaves -0.72/+0.67 dB at worst over the corners and the
  crossings.

Second stage of vga_amp at ff 1.62 V 85 C
  The second stage's tail sat at 0.12 V, so the tap load's drop, which moves with vc, moved that
  stage's gain by 1.8 dB across the window and lifted the output common mode to 1.23 V. Low-
  threshold gain pairs, a smaller first-stage poly drop and a 50 mV higher reference give 0.27 V
  of tail and 0.87 to 0.92 V of common mode everywhere.

Input coupling through the off tap pairs
  In the drawn core, the off tap pairs couple the input into the summing node through their
  gate capacitance, which adds 0.6 to 1.0 dB at 2 MHz at the bottom of the window (+10.8 dB at
  20 MHz at ff 1.98 V 85 C, vc = 0.3 V). Tap 5's taper absorbs it at 2 MHz. Not otherwise
  corrected.

Untrimmed spread on the mismatch samples
  The regulated amplitude before trim spread from 195 to 268 mVpp over the eight samples (0.89 dB
  sigma), because the detector's and integrator's offsets (3.2 mV sigma at the integrator's input
  against a sensitivity of 25 mV) add to the set-point. An additive error makes the production
  trim overshoot, at 0.29 to 0.35 dB per code upward, so two samples ended 0.63 and 0.29 dB off
  after trim. The integrator's input pair (W=32 L=4), its degenerated fold sources and mirror, and
  the detector's followers, replica and tails were enlarged, which leaves 0.84 mV and a spread of
  0.40 dB sigma. The bandgap's own spread (vbg 28 mV sigma, 3.2 %) is now the largest term; it is
  multiplicative, so the trim takes it out.

Integrator margin with the larger input pair
  An input pair of W=64 L=4 and a mirror of W=16 L=4 dropped the integrator's phase margin to 38
  to 47 degrees, from the gate capacitance at the summing node against a 50 fF lead capacitor.
  The pair is W=32 L=4, the mirror stays small and degenerated, and the lead is 0.25 pF, which
  puts a pole at 0.7 MHz with Rcomp, inside the plan's 1 MHz rule.

Set-point ratio across poly widths
  Moving the set-point string's code-0 segment to a wider poly made the balance drift +0.21 dB at
  ss_cold, because a ratio of two poly widths moves with the resistor corner. The segment stays
  in the 0.35 um poly of the string's ends, with only its length changed.

Trim register flop flipping in one mismatch sample
  On mismatch sample 2 the regulation bench read back code 5 or 6 after loading 13 or 14: the
  dfstp flop of bit 3 changed state at 64.5 us with its clock held low by the clock gate and its
  inputs steady, which a static latch cannot do. With reltol tightened from 1e-3 to 1e-4 the
  same sample keeps its code, so the flip is a Newton solution at a loose tolerance, not a circuit
  fault. The regulation deck runs at reltol 1e-4, and the whole-loop decks print every 10 ns
  instead of 5 ns, which keeps the run times (the loop's figure moves by 0.002 dB).

Phase margin of 436 degrees, then folded into one turn
  At the ff 1.62 V 85 C crossing the stability bench gave the integrator's loop 436.47 degrees,
  because the phase, unwrapped from 0.1 Hz where the loop has about 100 dB of gain, picked up a
  whole turn in the lowest decades. The margin was then taken modulo 360 degrees, which read
  76.47 degrees there but would also read a crossover at -400 degrees as +140, and only the last
  crossing was read. The phase is now unwrapped from the lowest frequency and anchored at the
  phase that each loop has there (0, or +90 for the integrator held by its DC servo), every
  crossing counts, and a phase that climbs half a turn above its anchor fails the bench.

Drain-resistance default of the kit's xschem symbols
  The kit's xschem MOS symbols set nrd and nrs to 0.29/W, where the hand-written netlists left the
  models' own default of 0.14/W, and the drain and source resistances move with them. Every MOS in
  the schematics states nrd and nrs as 0.14/W of its own width, and netgen finds the schematics'
  netlists equal to the former hand-written ones, properties included.

Silent missing symbol in xschem
  xschem exits 0 when a symbol is missing and only writes a comment into the netlist. The
  Makefile netlists into a scratch folder, rejects that comment and checks the .subckt line before
  the netlist replaces the old one.

Resistor pin order of the kit's xschem symbol
  The kit's resistor symbol netlists its bottom pin first, so the first node of each resistor is
  drawn at the bottom pin.

Detector fit of a loop that had not settled
  With the detector's filter capacitor ten times too large, the loop still rang when the fit
  window opened, and a fit that assumed settled filter states put both poles at 63 kHz with a
  residual of 0.93 mV. The two filter states at the start of the window are now fitted too, which
  gave 30 kHz and a residual of 12 uV on the same record.

Right-half-plane zero in the vcm amplifier
  The vcm amplifier in bias had 49.7 to 56.7 degrees of phase margin, because with plain Miller
  compensation the zero at the second stage's gm over the Miller capacitor and the output pole
  sat a few times above the 12 to 16 MHz crossover. Doubling the capacitor gave 63.7 degrees at
  tt and halved the crossover. A 12.9 kohm poly nulling resistor in series with the capacitor,
  about 2.4/gm, moves the zero into the left half plane and gives 76 to 87 degrees at every
  corner and crossing, with the crossover and the DC point unchanged.

Layout and schematic of the set-point
  The first drawn set-point failed LVS because the sink stage's source reached vss only through
  the substrate, and DRC on ring-corner slivers, the switches' unused gate pads (metal1 area), a
  via stack's metal3 landing and the latch-up distance of one PMOS. Each is mended in
  layout/setpoint.tcl: the tap strips are joined by metal, strips overlap by their half-width, the
  pads and landings are drawn to the minimum area, and n-taps flank that PMOS.

Loop break in an extracted cell
  With the set-point simulated from its layout, the stability bench stopped because the buffer's
  input device XB2 was not in the netlist. The extraction numbers devices afresh and splits them
  into fingers. The buffer's loop is now broken at every MOS gate on vref, which is the input
  device alone in both views.

Output offset on other mismatch draws
  With the set-point extracted, the devices are drawn in another order, so each mismatch sample
  is another circuit, and sample 8 of the regulation bench read -20.65 mV of output offset
  against the 20 mV row. vga_ac over eight samples put the offset at 11.6 mV sigma. It came from
  the offset servo's two sense tails, W=2 L=8 each, whose current mismatch flows through the
  476 kohm across the sense pair's sources. Each tail is now a stack of four W=8 L=8 devices,
  the same W/L with sixteen times the area, and the same eight-sample run gives 4.0 to 7.4 mV sigma.

Model bench crashing on its planted fault
  With the detector's filter capacitor ten times too large, the model bench stopped with an
  error because the model's own step response did not settle in one of its windows, so the
  fault check counted a crash instead of a missed phase margin. The settling of the model is a
  printed figure that no row judges; a step that does not settle is now printed with its reason,
  and the phase margin rows catch the fault.

Tap tails copied through weak-inversion mirrors
  On the eight mismatch samples at tt the gain law's error against its line was -2.85 to +1.37 dB
  and one sample's smallest local slope was 5.4 dB/V. Each tap tail passed through PMOS and NMOS
  mirrors in weak inversion, about 5 % per copy. Every copy in vga_interp is now in strong
  inversion with at least 0.25 V of overdrive at ss_cold, each tap's sink diode sized to that
  tap's own peak current, and the steering pairs are 16 um2 per device. The tap currents now
  spread 1.7 to 2.4 % over the samples (3.3 to 6.8 % before), but the law's error on the samples
  stayed at -2.93 to +1.51 dB (first attempt, signoff sim vga_gain --samples 8, schematic with the
  core extracted). Runs with mismatch in one block at a time put most of it in bias: on sample 2
  vpiv sits 60 mV low with vbg, which moves the law about 2.5 dB against the fixed window.

Bandgap spread moves the gain law
  vbg spread about 33 mV sigma over the samples, mostly from the core mirrors' copy into the
  output string at low overdrive (W=32 L=1). The error amplifier's input pair at four times the
  area gave 30.6 mV, not enough. The core mirrors at four times the area (W=64 L=2) give about
  20 mV, and the law's error on the samples -1.90 to +1.09 dB (second attempt). The row stays in
  signoff/pending. Closing it needs a pivot that matches far better than the bandgap, or vbg's
  single narrow ΔVBE resistor and the pnp pair sized for matching as well.

Block-by-block mismatch runs read other samples than the bench
  The runs that put sample 2's vpiv 60 mV low were made with ngspice outside the sign-off
  command, without its start-up file, and ngspice then draws other mismatch values for the same
  seed: the same deck gave -0.68 dB of error on sample 1 under the command and -2.18 dB by hand.
  With the command's start-up file (SPICE_USERINIT_DIR at the run's spice folder) the hand runs
  match the bench. Read that way, sample 2's vpiv sits 38 mV low, and two samples lose or gain
  about 2 dB of gain at every vc with the pivot in place.

Gain law on the mismatch samples: bandgap and PTAT unit (third attempt)
  Two bias errors move the law. The pivot follows vbg (20 mV sigma over 200 seeds of the bias
  alone at tt), and the PTAT unit, which sets every tap and stage gain, spread 5.7 % sigma (the
  two worst samples at -14 and +13 %, -1.9 and +1.5 dB of gain). Scaling one group of devices at
  a time to a hundred times its area put 13 mV of vbg's spread in the error amplifier (vbg moves
  8.6 mV per mV of its offset) and 12 mV in the core mirrors, whose overdrive was 48 mV. Both
  cores now have the amplifier pair at 640 um2, low-threshold mirrors at L=8 with source
  degeneration on 2.85 um poly (0.19 V drop, gm R about 3.7; the low threshold pays for the drop
  in pg's range at ss 1.62 V -40 C), and their resistors on 1.41 um poly with the lengths that
  keep each current. Over 200 seeds vbg spreads 5.2 mV sigma and the PTAT unit 0.69 %. The law
  then still clipped at the window top on samples that sit high, because at tt the window top
  fell on the law's rounding (-0.46 dB there against +0.12 at the bottom); a sweep of the window
  against the laws of the samples put the best centre 10 to 15 mV higher, and the pivot moved
  from 8/9 to 9/10 of vbg (a tenth string unit). On the eight samples the law's error is -0.81 to
  +0.91 dB, the window top 38.6 to 39.7 dB, and gain_error at ss_cold -0.67/+0.79 dB, where it
  was -0.92/+0.69 (third attempt, signoff sim vga_gain --samples 8, schematic with the core
  extracted). What is left is the tap-to-tap ripple of the interpolation with the copies' own
  spread; every change of the netlist draws new samples, and the eight have given -0.97 to
  +0.91 dB at worst across the last three netlists.

Bandgap loop margin with the larger amplifier
  With the error amplifier's load at 512 um2 the bandgap loop had 36.5 degrees of phase margin
  at ss_cold (stability, crossover 1.03 MHz), from the load's gate capacitance on its diode node.
  The load is 128 um2 (W=32 L=4), which costs 1.2 mV of vbg's sigma, and pg's capacitor is
  3.2 pF (40 x 40 um MIM): 63.8 degrees at ss_cold, 72.1 at tt and 77.3 at ff_hot.

Regulation deck run time under load
  In a sign-off run at -j 7 with two hand runs of the regulation deck beside it (ten ngspice
  runs on eight cores), ten of the eleven regulation runs passed their 20 minutes, where one run
  alone takes 3.5; the cause of that slowdown was not found, and in the clean CI runs the
  regulation runs took 5 to 7 minutes. reltol 1e-4 also tightens the step control: one step in
  seven was rejected. trtol 70 restores the default step control while Newton keeps its
  tolerance; the run's CPU time falls from 308 to 227 s, and the trim reading moves by 0.004 dB
  and the levels at tt by 0.003 dB.

Tail headroom at ff_hot
  With the tap copies raised to 0.28 to 0.33 V of overdrive at ss_cold, the tails went into
  triode at tt and ff_hot, because a PTAT current's overdrive grows about 1.75 times from -40 C to
  85 C while the node under the tap pair rises about 0.1 V. The copies are sized for 0.25 to
  0.26 V at ss_cold, which leaves about 30 mV at ff_hot.

Middle-tap copies below the overdrive floor
  Taps 1 to 4 peak at only 67 to 80 % of the replica current, so copies sized for the full current
  ran at 0.21 to 0.25 V at ss_cold. Each tap's sink diode is sized to that tap's own peak.

0.1 dB per tap not reached in the copy chain
  The worst tap's path holds up to five 1:1 PMOS copies at about 2 uA, and at a fixed current the
  strong-inversion mismatch falls only with L while the mirror pole falls as 1/L^2. 1.16 % per tap
  would put the mirror poles near 1 MHz or need about three times the chain current. The replica
  runs at 0.3 of the PTAT unit and the PMOS copies at L=10, with poles at 2 to 4 MHz.

Metal3 area at the ladder's via stacks
  The redrawn core failed DRC on metal3 minimum area at the via stacks of the ladder's near
  heads, whose metal3 alone is under 0.24 um2. Each stack has a 0.4 by 0.8 um metal3 pad.

Phase margin of the bandgap with a larger input pair
  At W=20 L=2 the input pair's capacitance on na and nb8 cut the bandgap loop's margin at ss_cold
  from 68.0 to 48.2 degrees, since the loop gain is the difference of the paths through both
  inputs. The dominant-pole capacitor went to 28 by 28 um, and with the core mirrors at W=64 L=2
  the loop has 70 to 81 degrees over the corners.

Start-up bench that could not fail
  The start-up bench timed a 5 % band around whatever vbg reached at 59 us, with single devices
  standing in for the loads, so a core stuck at zero current read 0 us. It now runs the whole
  macro through two supply ramps and times each block into its row's range and 5 % of a settled
  final value; a block that never gets there reads the whole span after the ramp.

Records judged before they settled
  The loop, the trim reading, the level before each settling step and the end of each
  acquisition run were read with no check that they had settled. Each now fails when its
  per-period amplitude drifts more than 0.086 dB over the 6.9 us before the point judged, the
  drift that the slowest allowed loop (f_u of 23 kHz) shows 0.05 dB from its final value.

Repeated time stamps in a record
  A regulation run on a mismatch sample at ss_cold stopped on "time must rise strictly": wrdata
  prints six digits, and 29 of 22,598 points repeated the time before them near the level steps.
  The shared reader merges points with equal printed times and fails on time that runs backwards.

Open-loop trim
  One sample needed code 14 and moved 0.30 dB per code, so the trim from one reading left it
  0.39 dB off. The trim now measures again with its code loaded and steps one code while the
  error exceeds half a step, at most twice.

Common-mode loop phase at ff, 1.62 V, 85 C
  With the phase margin anchored at each loop's low-frequency phase, the stability bench at the
  ff_hot_low_supply crossing refused vga_amp's common-mode loop: across a 33 dB peak near 0.8 MHz
  its phase rises by a whole turn, which would read about 437 degrees (the former folded reading
  gave about 77). Not mended yet; it is listed in signoff/pending.

Top clamp's phase margin at ss_cold
  With its output device at twice the mirror diode and half the tail as its threshold, the top vc
  clamp held vc with 37.5 degrees of margin at ss_cold (stability bench, clamp loop broken at the
  output device's gate), against 45. Its gm on o1 was twice the first stage's. The top clamp now
  copies one to one with a quarter of the tail as threshold, which gives 53.8 degrees there, with
  vh at 1.36 V. At ff_hot it still gave 42.1 degrees, and it carried 0.42 uA at vc 1.3 V.

Top clamp at 85 C
  The top clamp's mirror was of low-threshold PMOS, for headroom at 1.62 V. At ff_hot it conducted
  10 to 100 nA while CTS held its gate a few tens of mV below vdd, and that current still followed
  vc, so its gm on o1 cut the integrator's DC gain at vc 1.3 V to 0.6 dB (stability bench, ff_hot,
  schematic). vh also moved from 1.35 V at ff_hot to 1.40 V at ss_cold, because its current came
  through an L=8 copy of nb's L=2 diode. We made four changes. The mirror is of regular threshold,
  and a low-threshold follower in its own p-well drives its gates one small vgs below ka, so it fits
  at 1.62 V and stays off until CTS leaves saturation. The top pair is four times wider, deeper in
  weak inversion, for a sharper edge. vh and vl come from a copy of nb's unit through an L=2 device
  with a cascode, into the same 1.41 um poly segments as the bandgap's output string. The Miller
  capacitor is doubled, which puts each clamp's crossover near 5.5 MHz. At ff_hot the top clamp now
  carries 0.14 nA at vc 1.3 V, the DC gain there is 80.5 dB, and the clamps' margins are 68.4 and
  86.4 degrees. The copies' drain voltages still move with the supply, so vh is 1.370 V at tt,
  1.345 V at ss_cold and 1.381 V at ff_hot (vbg 0.900, 0.894 and 0.903 V).

vcm buffer that only sank 20 uA
  A driver 100 mV above vcm pushes about 35 uA into vcm through the ladder, and the buffer's
  output sank only its 10 uA bias, so vcm rose with the driver and 4 mVpp ended -24.3 dB at
  ss_cold. The output stage is now class AB: a floating pair (one low-threshold device of each
  kind, biased by two diode stacks) drives both output devices from the first stage, with 20 uA
  of quiescent current. In a hand sweep vcm moved -1.2 to +1.3 mV at tt, -0.9 to +1.0 mV at
  ss_cold and -3.9 to +6.2 mV at ff_hot for +-70 uA; the PMOS diode stack needed its top device
  in its own well to fit at 1.62 V and -40 C, and the first stage's devices went to L=4 for gain.

Newton tolerance at the detector's AC-coupled gates
  With the driver 100 mV off vcm, the loop at ss_cold settled 0.37 dB low at 4, 30 and
  224 mVpp, the same for either sign. Nothing in the circuit moved: the detector's coupled gates
  sat 1.5 mV below the bias of their coupling resistors, so a DC current of a few nA flowed where
  there can be none. At the default reltol the Newton tolerance on those gates is about 0.4 mV,
  and the error shrank with it: 0.11 dB at reltol 1e-4 and 0.01 dB at 1e-5. Trapezoidal
  integration read 0.03 dB here, but at a 10 MHz beat it did not converge with the step (-0.32 dB
  at 2 and 1 ns, -0.49 dB at 0.5 ns), where Gear read -0.07, -0.05 and -0.045 dB. The edges
  benches run Gear at reltol 1e-5: a 40 us run took 124 s of CPU at 2 MHz and 331 s at 10 MHz,
  each beside other runs. The other whole-loop decks still
  run at the default reltol (the regulation deck at 1e-4); the loop bench at ss_cold read
  -0.015 dB there and -0.001 dB under trapezoidal integration.

Input fed through the off tap pairs at 10 MHz
  With vc at the window bottom only tap 5 conducts, and the gate-drain capacitance of the off
  upper pairs (36 fF on tap 0, which sees the whole input) fed the input into sp and sn. The
  window bottom read +2.3 dB at 10 MHz against -3.6 dB at 2 MHz (the vga_gain deck at tt, core
  extracted, with one AC point added at 10 MHz). Each gate rail also ran beside the drain bus of
  its own side in every row, which added about 10 fF of the same sign on tap 0. Taps 0 to 2 now
  carry cross-coupled neutralisers (half the pair's fingers, drain and source on the far summing
  node), and the drain buses swap places from row to row, so that each rail couples into sp and sn
  equally. The bottom now reads -4.6 dB at 10 MHz at tt.

Detector at the beat band's low edge
  At a 0.5 MHz beat the loop lifted the output by about 0.16 dB against 2 MHz, because the
  coupling into the detector (290 kohm, 6 pF) had its corner near 84 kHz at tt and 103 kHz at
  ff_hot while the replica is DC. The bias feed is now 727 kohm in five segments, which keeps the
  corner under 46 kHz with res and cap both low at -40 C. The same beat left 6.1 mVpp of ripple
  on vc (0.38 dB of gain at 63 dB/V), because the integrator's zero cancelled the detector's
  first pole and only a 0.8 MHz pole filtered the ripple. The detector now has two uncancelled
  poles (about 180 and 450 kHz at tt), the zero sits near 1.6 MHz and Cint is 0.60 pF, which
  leaves 1.0 mVpp at tt and 1.5 mVpp at ff_hot with 64 degrees of model phase margin at ss_cold.

Detector tails in triode at ss_cold
  The tails shared pb with the unit diode, which needs about 1.5 V of gate drive at ss_cold, and
  the detector's output left them 0.17 V, so they ran in triode near 7.9 uA instead of 10 uA. They
  now run at low density on their own low-threshold diode, fed by a unit sink on nb, with about
  0.09 V of saturation voltage there.

Power-up with the slow detector coupling
  With the coupling at 727 kohm (corner 28 kHz at ss_cold), the coupled gates' common mode
  settles with about 7 us (727 kohm in halves plus the 452 kohm bias strings, into 12 pF) after
  the supply ramp, and until it has settled the detector reads a false amplitude. At ss_cold vc
  sat on its rail from 15 to 45 us, and neither power-up run of the acquisition bench settled in
  its 90 us record. A precharge while rst_n was low (switches from the coupled gates to vb, and
  from vb to both set-point taps) brought the runs to 54.5 and 39 us, but the taps' unequal
  source resistances left the precharged common mode a few mV off, which read as 0.1 dB in the
  loop bench at ss_cold. It was taken out. The power-up acquisition at ss_cold stays open.

Detector coupling back at 290 kohm
  With the ripple filter's two poles and the clamps in, the 727 kohm coupling left the
  acquisition bench at ss_cold unable to settle: after the supply ramp both power-up runs still
  drifted 0.31 dB at 70 us, and the run after 224 mVpp on the top clamp 0.10 dB at 40 us. At
  290 kohm the power-up runs take 41.5 us and the overload run 22.5 us. The coupling corner is
  about 84 kHz at tt and 103 kHz at ff_hot again, and the low edge of the beat band reads
  +0.19 dB at ff_hot instead of +0.05. The 50 kHz corner waits for a common-mode restore of the
  coupled gates, which the precharge above did not give.

Level before a settling step still moving at ss_cold
  With the two-pole ripple filter the loop is slower, and at ss_cold the level before the 30 to
  60 mVpp step drifted 0.087 dB over its last 6.9 us, against the 0.086 dB bound, so the bench
  gave no time for that step. The 4 to 30 mVpp level is now held 40 us instead of 30 us, and the
  later steps move 10 us later.

Gain law flattening at the window top on one sample
  After the vcm amplifier was changed, mismatch sample 3 read -1.19 dB at vc 1.3 V, where tap 0
  takes all the current and the law flattens. The pivot moved from 9/10 to 0.911 of vbg, which
  places the law so that it saturates evenly at both window ends; the sample now reads -0.97 dB.

Output offset after a gain step (not mended)
  In CI, mismatch sample 1 read -33.2 mV 20 us after the step to 224 mVpp, against +-20 mV, while
  its settled offset is within 3 mV. The low-threshold tap pairs have 1.6 times the VT mismatch,
  and the two-pole ripple filter slowed the loop, so the servo's residue after a gain step grew.
  No fix yet; it is listed in signoff/pending.

Output common mode following vc at 1.62 V and 85 C
  At 1.62 V and 85 C the settling_low_supply deck took 31.5 us at tt and 35.5 us at ss for the
  step from 224 to 112 mVpp, and at ff ngspice had not finished after 20 minutes. vga_amp's
  first-stage tails sat in triode there (0.28 to 0.49 V against 0.32 V of VDSAT), so the tap
  load's common mode, which moves about 0.2 V over the window because the last tap's tail is
  tapered, set the first stage's current. Its poly loads to vdd passed that on to the second
  stage's input, whose tails were in triode too (0.15 to 0.30 V), and the output common mode
  fell by up to 170 mV from vc 0.3 to 1.3 V. The detector reads a common-mode change below its
  coupling corner as amplitude, so a term in dvc/dt reached the integrator's input and the loop
  slowed about twofold. At ff the integrator's loop gain climbed half a turn near 0.5 MHz in the
  stability bench. The first stage's load is now a poly divider, two units to vdd and two to vss
  (the same 37.5 kohm, at half the supply), with PMOS sources that carry the tail and correction
  currents and a flat half unit that lifts the output 0.19 V. The tails, the correction and
  common-mode tails and the sources copy from quarter-density diodes. The output common mode now
  moves less than 3 mV over the window at tt, ss and ff at both supply ends and both temperature
  ends (operating point), and the deck settles in 8 to 15 us at tt, 10 to 17.5 us at ss and 5 to
  12.5 us at ff (signoff sim before CI, vga_core and setpoint extracted).

Trim register flipped by the step control
  After the change above, mismatch sample 2 ended +1.10 dB after trim. Its bit-3 flop fell from
  code 8 to code 0 at the clock edge at 1.5 us, with trim_load low and the gated clock still,
  so the trim's first reading was -2.52 dB and the trim ran to code 13. The regulation deck had
  scaled the step control by trtol 70, and the steps around the edge grew long enough for the
  flop's Newton solution to land in its other state. With a 1 ns step, or with the default
  trtol, the flop holds and the sample trims to -0.03 dB. The deck now keeps the default step
  control, which costs about 40 % more time in the regulation runs.

Overload record too short at ss_cold
  With 224 mVpp arriving on the top clamp, vc overshoots toward its bottom clamp and walks back
  at the integrator's rate, and at ss_cold the output was flat only from about 38 us. The end of
  the 40 us record drifted 0.087 dB over its last 6.9 us against 0.086 dB, so the bench gave no
  time for that run. The record now runs 50 us.
