HOMAGC datasheet
================

HOMAGC is a baseband automatic gain control macro for SKY130 FMCW radar receivers. It takes the
beat signal, 4 to 224 mVpp differential, and delivers 250 mVpp differential to the ADC, with a
control voltage that doubles as a logarithmic RSSI. It draws 0.72 mA from 1.8 V at the typical
corner and is trimmed once, at 27 C, through a 4-bit set-point code.

Every figure on this page names the bench that made it and says whether it comes from the
schematic, from the extracted layout of a drawn block or from the Verilog-A model. The figures,
plots and generated tables are from ``.ci/run`` on a clean clone of this tree, that is from
``signoff run`` of ``signoff/homagc.toml``, ``signoff/homagc_core.toml`` and
``signoff/homagc_setpoint.toml``, remade from those run folders by ``make datasheet``. In the
whole-macro runs ``vga_core`` and ``setpoint`` are their extracted layouts (capacitance only) and
every other block is its schematic, so ``signoff`` labels those figures "schematic".

How it works
------------

The input drives a differential ladder attenuator of five sections, 8.36 dB each with the
golden-ratio input resistance, the last one R-0.5R. Its six taps (0 to -43.17 dB) each feed a
weak-inversion NMOS transconductor pair, and the pairs' drains are summed in one cascoded load.
A fixed-gain amplifier (vga_amp) follows, with a common-mode loop and an offset servo. Its gain is
set by resistor ratios and by gm·R products whose tails are PTAT currents over the loads' own
poly, so the absolute gain does not move with temperature or process. The first stage's load is a
poly divider from vdd to vss, which holds that stage's output near half the supply, and every tail
copies its current at a quarter of the unit's density. The second stage therefore keeps its
headroom from 1.62 to 1.98 V, and the output common mode stays where it is as the gain changes.
That matters to the detector, which would read a moving common mode as amplitude.

The control voltage vc picks the taps. vga_ctrl turns vc, against a poly-referenced pivot, into a
differential voltage with a PTAT gain, and vga_interp compares it with five thresholds on a
PTAT-fed poly string. Its five weak-inversion steering pairs form a cascade: each steers part of
what it receives to its tap and passes the rest on. The tap currents are therefore differences of
tanh functions of vc, and the gain in dB is close to a straight line in vc. Because the steering
width and the threshold spacing are both PTAT, the law keeps its shape over temperature.

The detector is AC-coupled from the output. A min-follower rectifier on both output phases gives
the mean absolute value, and a replica rectifier on the set-point voltage gives the reference.
Two real filter poles (about 190 and 370 kHz with the integrator as load, model fit at tt) remove
the ripple at twice the beat frequency. The integrator is a folded-cascode op-amp (80 to 109 dB
of DC gain in the loop) with a series zero far above the poles (3.9 MHz in the fit at tt), and its
output is vc. Two clamps, small amplifiers on the op-amp's first-stage output, hold vc within
about 0.16 to 0.19 V and 1.36 to 1.43 V. The set-point is the bandgap voltage through a 16-tap log-spaced poly string, 0.25 dB per
tap, selected one-hot by trim_logic. The bias cell is a Banba bandgap on the kit's pnp (0.90 V),
with poly-referenced flat currents, a PTAT unit, the pivot (0.911 of vbg, 0.82 V) and vcm at 1.25
times the pivot. The vcm amplifier's output is class AB, so that it sinks and sources the driver's
common-mode current through the ladder.

The loop regulates where the detector's output equals the replica's, so the output amplitude is
set by the set-point alone and the input level appears as vc.

Pins
----

=============  =========  ===============================================================================
Pin            Direction  Function
=============  =========  ===============================================================================
vdd, vss       supply     1.62 to 1.98 V
inp, inn       in         beat signal, 4 to 224 mVpp differential, DC-coupled at the common mode vcm
vcm            out        common-mode reference for the input driver (about 1.03 V), sinks and sources 70 uA
outp, outn     out        250 mVpp differential to the ADC, common mode 0.84 to 0.94 V, up to 1 pF per side
rssi           out        the control voltage vc, falling 23 mV per dB of input, up to 1 pF
trim0..trim3   in         set-point code, 0.25 dB per code, code 8 nominal
trim_load      in         trim0..trim3 are captured on each rising clk while trim_load is high
clk            in         clock of the trim register
rst_n          in         asynchronous reset, low active, loads code 8
=============  =========  ===============================================================================

Operating conditions
--------------------

=======================  ==============================================================
Condition                Range
=======================  ==============================================================
Supply                   1.62 to 1.98 V
Temperature              -40 to 85 C
Input level              4 to 224 mVpp differential (35 dB)
Beat frequency           0.5 to 10 MHz (the specification's rows at 2 MHz)
Input source             100 ohm per side, common mode within 100 mV of vcm
Output load              1 pF per side (the ADC), plus the detector inside the macro
RSSI load                up to 1 pF
=======================  ==============================================================

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). The other crossings of these ranges were run once outside CI and
are in ``doc/crossings.rst``.

Control window and gain law
---------------------------

The window is 0.3 to 1.3 V at every corner, and higher vc means higher gain. From the vga_gain
bench of the sign-off run, the gain at 2 MHz spans 43.7 dB at tt, 44.1 dB at ss_cold and 42.9 dB
at ff_hot, about 43 dB/V, and stays within -0.69 to +0.83 dB of its best-fit line. The window top
gives at least 38.9 dB and the bottom at most -3.9 dB at every corner, against the 35.9 and
0.95 dB that 4 and 224 mVpp need.

.. image:: gain_vs_vc.png

The model bench fits the law of the steering cascade to 41 points of the same sweep. With
thresholds theta_k and a common width w, tap k gets the share

    s_k = 1 / (1 + exp(-(vc - theta_k) / w)),   share_0 = s_1,   share_k = s_(k+1) · (1 - s_1) ... (1 - s_k)

and the gain is 20 log10 of the sum of the shares times each tap's gain. At tt the fit gives
thresholds of 1.237, 1.070, 0.850, 0.682 and 0.436 V, a width of 53 mV and tap gains of 40.9,
31.3, 23.0, 14.5, 6.0 and -6.0 dB, within 0.01 dB of the transistors at every point (model run of
the sign-off, at every corner in its log).

RSSI
----

vc is the RSSI. The table gives the line of vc against input level at each corner, from the
regulation bench's settled vc after trim (schematic) and from the model's sweep at code 8. The
conformance is the largest distance of a point from the line, in dB of input.

.. include:: datasheet_rssi.rst

The slope follows the gain law, so it is about -23 mV/dB at every corner. The local slope of the
law varies between the taps, from about 31 to 57 dB/V at tt in the model, and that is what the
conformance shows.

Regulation and trim
-------------------

The regulated amplitude is set by the set-point, 250 mVpp at code 8 by design, and each code moves
it by 0.25 dB (code 0 is -2.0 dB and code 15 is +1.75 dB). Untrimmed, the regulated output at
30 mVpp is within 0.00 to +0.07 dB of 250 mVpp at the three corners, and on the eight mismatch
samples the untrimmed amplitude ranges from 241 to 263 mVpp.

The production trim is ``homagc/trim.py``:

1. Apply 30 mVpp at 2 MHz at 27 C and 1.8 V, with code 8 (after reset, or loaded).
2. Measure the regulated amplitude A at the output.
3. Set code = clamp(round(8 + 20 log10(250 mVpp / A) / 0.25), 0, 15).
4. Drive the code on trim0..trim3, hold trim_load high across one rising edge of clk, and lower it.
5. Unless the code is 8, measure the amplitude again. While it is more than half a step
   (0.125 dB) from 250 mVpp, step the code by one toward it, load it and measure again, at most
   twice in all, and never past code 0 or 15. The register keeps the last code until rst_n is
   asserted, and the code is held at every corner.

Step 5 is there because the step per code differs from 0.25 dB by up to a fifth on a part: one
mismatch sample moved 0.30 dB per code, and a trim from one reading left it 0.39 dB off.

The regulation bench runs exactly this inside one ngspice session, loading each code through
trim_load and clk with real edges, then runs 4, 30 and 224 mVpp at the corner's temperature and
supply. Each reading, in the trim and at each level, is taken only once the loop has settled
(less than 0.086 dB of drift over the 6.9 us before it). The result after trim is within +0.02
to +0.04 dB at the three corners and within -0.12 to +0.13 dB on the eight mismatch samples, of
which four needed a second reading (schematic, vga_core and setpoint extracted, sign-off run of
signoff/homagc.toml). Settled, the output offset after trim is within -3.6 to +11.1 mV on the
same samples. 20 us after a level step it is within -10.2 to +11.1 mV on seven of them, and
sample 1 reads -32.3 mV after the step to 224 mVpp and +20.4 mV after the step to 30 mVpp
(Known limits). The model carries the full sweep from 4 to
224 mVpp in 1 dB steps, trimmed on its own amplitude at 30 mVpp, and stays flat across it.

.. image:: regulation.png

Loop dynamics and the model
---------------------------

The loop model (``model/homagc_loop.va``, compiled by OpenVAF and run in ngspice) works on the
signal's envelope, with amplitudes in volts peak-to-peak as node voltages. It has three blocks.

- homagc_vga: aout = ain · gain(vcf), with the cascade law above, and vcf the control voltage
  after the control path's second-order response.
- homagc_det: the mean absolute value aout/pi against the replica's aref/pi, scaled by the
  sensitivity and filtered by two real poles.
- homagc_integ: vc = -(1 + s·tau_zero) / (s·tau_int) · (e - offset), leaking at the op-amp's
  DC gain. vc is the RSSI output.

The model bench characterises the blocks on transistors at each corner in the same run and fits
the parameters: the gain law to the vga_gain-style sweep, the control path to its AC response
from vc to the steering pairs, the detector and the integrator to a whole-loop run at 30 mVpp
with 2 dB steps up and back (each block's input and output recorded in the loop and averaged over
one beat period), and the op-amp's gain to its loop gain at the settled vc. The detector's
sensitivity is the loaded one, at the integrator's input, which is why it is smaller than the
unloaded 24.8 mV that the detector bench gives at tt (``signoff sim`` of that bench, which no row
uses).

.. include:: datasheet_model.rst

The loop's unity-gain frequency follows the local slope of the gain law, between about 33 and
65 kHz over the input range and the corners, so the 23 kHz that a 20 us settling needs holds at
every level. The phase margin is 63.9 to 77.6 degrees over the levels and corners: the ripple
filter's two poles cost about 20 degrees at the fastest level, which is what holds the gain
modulation at a 0.5 MHz beat within 0.1 dB.
The agreement bench compares the model's settled vc with the whole macro on transistors at 4, 30
and 224 mVpp at each corner. The difference, in dB of gain through the local slope, is within
-0.16 to +0.12 dB (the rows table has each figure). The model also runs the settling bench's
steps, and settles in 3.8 to 9.6 us where the transistors take 7 to 12 us.

A 6 dB step settles to within 0.5 dB in 7 to 12 us at every corner (settling bench, schematic).
At 1.62 V and 85 C, where the supply range's low end meets the temperature range's high end, the
steps at 4 and 112 mVpp settle in 8 to 15 us at tt, 10 to 17.5 us at ss and 5 to 12.5 us at ff
(settling_low_supply bench, schematic). Between the levels the output common mode moves 1.4 mV or
less there and 0.7 mV at the three corners, so the detector sees no common-mode change that it
could take for amplitude. The plot shows the step from 30 to 60 mVpp.

.. image:: settling.png

Beat band and input common mode
-------------------------------

The specification judges the loop at 2 MHz with a driver that follows vcm. A radar's beat can sit
anywhere in a band, and a real driver's common mode sits some way off vcm, so three benches run
the whole macro at code 8 at 4 and 224 mVpp: common_mode (2 MHz, driver 100 mV above and below
vcm), beat_low (0.5 MHz) and beat_high (10 MHz). CI runs each row at its tightest corner, and
``make edges`` runs every corner into ``edges.rst``. In that run (schematic, drawn blocks
extracted) the regulated output stays within +0.02 to +0.04 dB of 250 mVpp with the common mode
off vcm, +0.11 to +0.19 dB at 0.5 MHz and within 0.03 dB at 10 MHz.

The vcm amplifier sinks and sources the driver's common-mode current through the ladder, about
35 uA for 100 mV, with vcm moving -2.4 to +3.0 mV (vga_ac, schematic). The tap pairs are
low-threshold, so the tap stack keeps its headroom at ss_cold with tap 0's gates 0.1 V either
side of vcm (vga_ac prints the tail copies' and tap pairs' margins).

At 0.5 MHz the detector's AC coupling loses amplitude that its DC replica does not, and the loop
lifts the output by that loss: +0.19 dB at ff_hot, where the coupling corner is highest (about
103 kHz). The ripple at twice the beat reaches vc through the detector's two filter poles. Its
gain modulation, vc's peak-to-peak ripple times the steepest local slope of the window at the beat
(about 55 dB/V), is 0.074 dB at ff_hot and less at the other corners. At 10 MHz the off tap pairs'
overlap capacitance would feed the input into the summing nodes; cross-coupled neutralisers on
taps 0 to 2 cancel it, so the window bottom reads -4.1 to -6.4 dB at 10 MHz over the corners, and
the window top 37.8 dB or more (vga_gain, schematic with the core extracted).

.. include:: edges.rst

Start-up and acquisition
------------------------

Inside the macro, with every block as its load, the bandgap and the PTAT unit are within their
ranges and within 5 % of their final values no later than 1.33 us after the supply reaches its
value, for ramps of 1 and 20 us, at every corner (startup bench, schematic). vbg settles at 0.894
to 0.903 V and the PTAT unit within +2.1 to +5.5 % of its law over the corners.

vc is clamped just beyond the control window. Each clamp is a small amplifier that compares vc
with a tap of a poly string fed from nb's unit and drives the integrator's first-stage output, so
no clamp current reaches the integrating capacitor. The clamps stop vc at about 0.16 to 0.19 V and
1.36 to 1.43 V over the corners and carry 1 nA or less at the window ends of 0.3 and 1.3 V
(stability bench, schematic, which also shows each clamp's loop stable on its limit).

The acquisition bench starts the loop with no vc preset. The loop reaches 250 mVpp within 0.5 dB
in these times (schematic, CI run of 2a52a28):

=====================================================  ========  ========  ========
Run                                                    tt        ss_cold   ff_hot
=====================================================  ========  ========  ========
supply ramp with 4 mVpp present                        35 us     42 us     27.5 us
supply ramp with 224 mVpp present                      34.5 us   42 us     27 us
224 mVpp arriving, vc on its top clamp                 20.5 us   21.5 us   18 us
4 mVpp arriving, vc on its bottom clamp after 800 mVpp 37 us     37 us     34 us
=====================================================  ========  ========  ========

None of the loops latches, and the final error is within +0.03 to +0.06 dB. Each run's end is
judged settled before its error is read. The 35 us of our own row is missed at tt and ss_cold.
From the bottom clamp the detector's error is at most about its sensitivity D, so vc walks up at
the integrator's rate for that error. After a supply ramp at ss_cold the detector's coupled gates
take most of the time to settle to their bias.

Noise and bandwidth
-------------------

At maximum gain the input-referred noise at 1 MHz is 16.4 nV/rtHz at tt, 14.2 at ss_cold and
18.2 at ff_hot, with both drawn blocks extracted. At tt the tap pair gives 15.1 nV/rtHz of it, the
tap load 3.6, the ladder and the source 2.3 and vga_amp 4.8. The stretch of 15 nV/rtHz is met at
ss_cold only. Below the offset servo's corner (65 to 106 kHz) the gain falls, so the
input-referred noise rises there. The -3 dB bandwidth at maximum gain is 19.5 MHz at tt, 17.7 MHz
at ss_cold and 21.8 MHz at ff_hot.

.. image:: noise.png

Every row by corner
-------------------

.. include:: datasheet_rows.rst

Layout
------

Two blocks are drawn in Magic by Tcl scripts, and every whole-circuit run simulates them from
their extracted layout (capacitance only). The ladder and the six tap pairs (``vga_core``,
``layout/vga_core.tcl``, 11042 um2) have the low-threshold tap pairs in common-centroid ABBA rows,
the neutralisers of taps 0 to 2 beside their pairs, the drain buses swapped from row to row so that
each gate rail couples into both summing nodes alike, and the ladder
in one column of 1.47 kohm units on 5.73 um poly (about 0.2 % sigma each) with a dummy at each
end. The extracted core gives 43.167 dB from the input to tap 5
against 43.17 dB by design. The set-point (``setpoint``, ``layout/setpoint.tcl``, 9996 um2) has
its fifteen 0.25 dB segments side by side with a dummy at each end, each tap dropping straight
onto its switch, and its buffer beside the string. The extracted string steps by 0.248 to
0.264 dB per code over the three corners. Each block has its own configuration of kind analog
(``signoff/homagc_core.toml``, ``signoff/homagc_setpoint.toml``) with zero DRC errors, an LVS
match against its schematic, and its row on the extracted block.

.. image:: vga_core_layout.png

.. image:: setpoint_layout.png

Known limits
------------

Two rows of our own are missed. The acquisition time of 35 us is missed at tt (37 us from the
bottom clamp) and ss_cold (42 us after a supply ramp, 37 us from the bottom clamp), for the
reasons under Start-up and acquisition. On one of the eight mismatch samples the output offset
20 us after a level step reads -32.3 mV (to 224 mVpp) and +20.4 mV (to 30 mVpp) against +-20 mV,
while settled it is within 3.1 mV:
the low-threshold tap pairs have 1.6 times the VT mismatch of the former ones, and the loop is
slower with the two-pole ripple filter, so the servo's residue after a gain step is larger. The
detector's coupling corner is about 84 kHz at tt and 103 kHz at ff_hot rather than the 50 kHz
planned, which costs +0.19 dB at the beat band's low edge at ff_hot. On the eight mismatch samples
the gain law's error against its line is -0.97 to +0.73 dB against +-1 dB (vga_gain, schematic
with the core extracted), with sample 3 flattening at the window top. The noise stretch of
15 nV/rtHz is met at ss_cold only. The model works on the signal's envelope. It leaves out the
ripple at twice the beat frequency, the output offset and the servo, the clamps and the static
mismatch, which the transistor rows carry.
