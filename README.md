# HOMAGC

HOMAGC is a baseband automatic gain control macro for SKY130 FMCW radar receivers, designed at
transistor level on the sky130A kit. It holds the beat signal at 250 mVpp differential ahead of the
ADC for inputs from 4 to 224 mVpp (35 dB), and its control voltage is brought out as an RSSI.

```
 inp/inn --[ golden-ratio ladder ]-- taps t0..t5 --> six tap pairs (vga_core) --> vga_amp --> outp/outn
                                          ^ tails from vga_interp <-- vga_ctrl <-- vc = rssi
                                 det (AC coupling, mean-absolute, replica) <-- setpoint <-- trim_logic
                                          |
                                        integ --> vc
 bias: bandgap core on the kit pnp, poly-referenced currents, pivot, vcm
```

## Status

Every block is transistors and kit resistors and capacitors, and the ladder and tap pairs
(`vga_core`) and the set-point (`setpoint`) are drawn in Magic and simulated extracted. The rows
of the specification are met at tt, ss_cold and ff_hot and, where they have samples, on the eight
mismatch samples, and so are the three rows of the Verilog-A loop model. The loop holds its level
at both ends of a 0.5 to 10 MHz beat band and with the driver's common mode 100 mV either side of
vcm, and the settling row holds at 1.62 V and 85 C as well, by rows of our own. Two rows of our
own are missed and listed in `signoff/pending`: the acquisition time, tightened to 35 us (37 us at
tt and 42 us at ss_cold), and the output offset 20 us after a gain step on one mismatch sample
(-32.3 mV against +-20 mV). The last CI run took 95.5 minutes and 665 CPU-minutes on this 8-core
machine, far beyond the 30 minutes and about 200 CPU-minutes that CI aims at.
`doc/datasheet.rst` is the datasheet.

The eight analog leaf cells are xschem schematics in `xschem/` (a symbol and a schematic each,
with the reason for each size beside the device), netlisted by `make xschem` into
`build/xschem/`. The levels above them (`vga`, `homagc`) are hand-written SPICE in `spice/`, and
the benches are in `benches/`. `layout/vga_core.tcl` and `layout/setpoint.tcl` draw the two
blocks, and `model/` holds the loop model. `trim_logic` is SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells with its
register's clock gated by the kit's dlclkp_1 and buffered by a clkbuf_2. In the whole-circuit
runs it acts as that netlist, with each kit cell extracted from its drawn layout by `signoff` (the
kit's SPICE of its cells has no junction areas).

| Block | What it is |
|---|---|
| vga_core | golden-ratio ladder (1.47 kohm units on 5.73 um high_po poly, about 0.2 % sigma each, in one column with a dummy at each end; last section R-0.5R with its centre at vcm), six low-threshold NMOS tap pairs in weak inversion and cross-coupled neutralisers on taps 0 to 2, drawn common-centroid with the drain buses swapped row to row (11042 um2) |
| vga_interp | five weak-inversion steering pairs (16 um2 per device) in a cascade on a PTAT replica current, thresholds on PTAT-fed poly strings, tap tails copied up in strong inversion (0.25 V or more of overdrive at ss_cold, Ie 24 uA PTAT), leakage return |
| vga_ctrl | vc to vcp/vcn about the pivot through poly and a translinear cell with a PTAT over flat current gain, common-mode loop on vcp/vcn |
| vga_amp | cascoded 48 kohm tap loads (tap-stage gain 12), two resistor-ratio stages on PTAT tails copied at quarter density, the first loaded by a poly divider at half the supply so that the output common mode holds from 1.62 to 1.98 V whatever the gain, split-load common-mode loop, offset servo (65 to 106 kHz corner) on stacked sense tails |
| det | AC coupling (290 kohm and 6 pF), min-follower full-wave rectifier and its replica on the set-point, a ripple filter of two real poles, tails at low density on their own low-threshold diode, sized for matching |
| setpoint | buffered bandgap voltage into a 16-tap poly string, 0.25 dB per tap, drawn in Magic (9996 um2) |
| integ | folded-cascode op-amp integrator (98 dB or more at the detector's common mode) with a series zero near 1.6 MHz, and vc clamps at about 0.16 to 0.19 V and 1.36 to 1.43 V that act on the first stage's output, never on Cint |
| bias | Banba bandgap on the kit pnp (0.90 V, 5.2 mV sigma over 200 seeds: low-threshold core mirrors at L=8 with source degeneration, input pair of 640 um2, 1.41 um poly), poly-referenced 10 uA mirrors, PTAT unit from a second pnp core built the same way (0.69 % sigma), vcm amplifier with a class-AB output for the driver's common-mode current and a nulled Miller zero, pivot at 0.911 of vbg |
| trim_logic | trim register behind a clock gate, one-hot decoder to the set-point switches |

## Results

`doc/datasheet.rst` is the datasheet, with every row at every corner, its margin and its source
in a table generated from the sign-off runs. The figures below come from the same runs:
`signoff run` of each configuration in `.ci/run` on a clean clone of this tree at commit 2a52a28. `vga_core` and
`setpoint` are their extracted layouts (capacitance only) in every run and the other blocks are
schematic, so `signoff` labels the figures "schematic"; the three rows of the model bench and
the agreement bench come from the Verilog-A model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, regulated output (30 mVpp, code 8) | +-1 dB | +0.04 dB | | | met |
| function | +-1.5 dB | +0.04 dB | -0.01 dB | +0.03 dB | met |
| supply_current | 1.2 mA | 0.720 mA | | | met |
| gain_range, window top minus bottom | 40 dB | 43.65 dB | 44.13 dB | 42.87 dB | met |
| gain_error | +-1 dB | -0.58/+0.66 dB | -0.64/+0.51 dB | -0.69/+0.83 dB | met |
| gain_error_mismatch (own row), 8 samples at tt | +-1 dB | -0.97/+0.73 dB | | | met |
| slope_in_use (own row), 4 to 224 mVpp | 20 dB/V | 32.0 dB/V | 36.6 dB/V | 29.1 dB/V | met |
| slope_in_use_mismatch (own row), 8 samples at tt | 20 dB/V | 30.8 to 33.9 dB/V | | | met |
| noise, core extracted | 25 nV/rtHz | 16.4 | 14.2 | 18.2 | met (stretch 15 met at ss_cold only) |
| bandwidth, core extracted | 10 MHz | 19.5 MHz | 17.7 MHz | 21.8 MHz | met |
| regulation, 4/30/224 mVpp after the closed trim | +-0.5 dB | +0.02 to +0.04 dB | +0.03 dB | +0.03 to +0.04 dB | met |
| regulation_mismatch, 8 samples at tt | +-0.5 dB | -0.12 to +0.13 dB | | | met |
| output_offset (own row), 8 samples at tt | +-20 mV | -32.3 to +20.4 mV | | | missed (pending) |
| settling, 6 dB steps at 4, 30 and 112 mVpp | 20 us | 8.5 to 12 us | 9 to 12 us | 7 to 11.5 us | met |
| settling_low_supply_hot (own row), 6 dB steps at 4 and 112 mVpp at 1.62 V and 85 C, with each corner's process, R and C | 20 us | 8 to 15 us | 10 to 17.5 us | 5 to 12.5 us | met |
| acquisition_error (own row), four runs | +-1.5 dB | +0.03 to +0.04 dB | +0.03 to +0.06 dB | +0.03 to +0.04 dB | met |
| acquisition_time (own row), four runs | 35 us | 20.5 to 37 us | 21.5 to 42 us | 18 to 34 us | missed (pending) |
| common_mode_error (own row), driver 100 mV above and below vcm | +-0.5 dB | | +0.03 dB | | met |
| low_beat_error (own row), 0.5 MHz | +-0.5 dB | | | +0.19 dB | met |
| low_beat_modulation (own row), 0.5 MHz, steepest slope | 0.1 dB | | | 0.074 dB | met |
| high_beat_error (own row), 10 MHz | +-0.5 dB | | +0.01 dB | | met |
| amplifier_stability | 45 deg | 68.3 deg (ptat) | 63.8 deg (bandgap) | 67.3 deg (integ) | met |
| integrator_dc_gain (own row) | 72 dB | 99.5 dB | 98.2 dB | 80.5 dB | met |
| bias_startup, whole macro on two ramps | 10 us | 1.20 us | 1.14 us | 1.33 us | met |
| bandgap_voltage (own row) | 0.869 to 0.934 V | 0.900 V | 0.894 V | 0.903 V | met |
| ptat_unit (own row), np against VT ln 8 over its poly | +-10 % | +3.4 % | +2.1 % | +5.5 % | met |
| phase_margin, model | 60 deg | 64.9 deg | 63.9 deg | 67.1 deg | met |
| model_regulation, 4 to 224 mVpp in 1 dB steps | +-0.5 dB | -0.004 dB | +0.03 dB | +0.03 dB | met |
| model_agreement, settled vc at 4/30/224 mVpp | +-1 dB | -0.15 to +0.11 dB | -0.16 to +0.12 dB | -0.10 to +0.05 dB | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met (Icarus, RTL) |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 36.2 ns, 0.095 ns | | | met (stock flow, ss_100C_1v60 and ff_n40C_1v95) |

The drawn blocks are signed off alone by `signoff run signoff/homagc_core.toml` and
`signoff run signoff/homagc_setpoint.toml` (kind analog): zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, the ladder's attenuation to tap 5 (43.167 dB at every
corner against 43.17 +-0.1 dB) and the set-point's step between neighbouring codes (0.248 to
0.264 dB against 0.2 to 0.3 dB), both on the extracted layout.

The benches print more than the rows judge. vga_gain gives the measured span (window top minus
bottom, the gain_range figure), the gain at the window ends at 2 MHz (39.4 and -4.2 dB at tt; on
the eight samples the top is 37.7 to 40.0 dB and the bottom -5.1 to -3.0 dB) and at 10 MHz (top
37.8 to 38.5 dB and bottom -6.4 to -4.1 dB over the corners, top 36.8 dB or more on the samples at
tt), the fitted line's span and
the local slopes, the smallest over the gains that 4 to 224 mVpp use judged by slope_in_use.
That row's 20 dB/V comes from f_u = (ln10/20) S D / (2 pi Rint Cint): at ss_cold, the corner
with the smallest D/(Rint Cint) in the model's fits, f_u is about 1.25 kHz per dB/V, so the 23 kHz
that a 20 us settling needs asks for 18.5 dB/V. vga_ac gives the noise contributors at maximum
gain, the servo's corner, and the tap stack's headroom with tap 0's gates 0.1 V either side of
vcm. The edges benches give vc's ripple, the gain law's local slope at the settled vc and vcm. The
settling benches give the output common mode at each level (0.7 mV of spread at the three corners
and 1.4 mV or less at 1.62 V and 85 C). The
regulation bench gives each trim measurement (code, error and
drift), the final code, the settled vc at each level as the RSSI reading (about -23 mV/dB), the
set-point's drift from 27 C and the spread between levels. The model bench gives its fitted
parameters, the loop's f_u at every level (above the 23 kHz that a 20 us settling needs) and the
model's own settling after the settling bench's steps. The stability bench gives each loop's
phase margin and crossover at vc of 0.4, 0.85 and 1.3 V. The start-up bench gives np in uA and
the time of each ramp. `doc/crossings.rst` has the shortest benches at the crossings of the
ranges, and `doc/failures.rst` every failure found on the way, with its cause and fix.

Every whole-loop record is judged only once it has settled. The loop, each trim reading, each
regulation level, the level before each settling step and the end of each acquisition run fail
their bench when the per-period amplitude drifts more than 0.086 dB over the 6.9 us before the
point judged, and the drift is printed beside the figure. 6.9 us is the time constant of the
slowest loop that the settling row allows (f_u of 23 kHz), and a record still settling with it
shows that drift 0.05 dB from its final value. Phase margins are read from the loop gain's phase
unwrapped from the sweep's lowest frequency, anchored at the phase that each loop has there, and
the worst of every crossing counts. The production trim is closed: it loads the code from the
code-8 reading, measures again and steps one code while the error exceeds half a step, at most
twice.

Some margins are thin or some plan targets are not reached. The gain law on the mismatch samples
keeps only 0.03 dB of its +-1 dB: sample 3 flattens at the window top, where tap 0 takes all of
the current. The acquisition time misses its 35 us: 4 mVpp arriving with vc on its bottom clamp
walks up at the integrator's rate for an error of about D (37 us at tt and ss_cold), and after a
supply ramp at ss_cold the detector's coupled gates settle for about 40 us. The output offset 20 us
after the steps to 224 and 30 mVpp reads -32.3 and +20.4 mV on one sample (settled, within
3.1 mV), because the
low-threshold tap pairs have 1.6 times the VT mismatch and the loop is slower with the two-pole
ripple filter. The detector's coupling corner is about 84 kHz at tt and 103 kHz at ff_hot, not the
50 kHz of the plan, so the beat band's low edge reads +0.19 dB at ff_hot: a 727 kohm feed met the
corner but slowed the coupled gates' common mode so much that power-up at ss_cold did not settle
in 70 us (`doc/failures.rst`). The noise stretch of 15 nV/rtHz is met at ss_cold only (14.2) and
missed at tt (16.4) and ff_hot (18.2).

![Whole loop at tt](doc/loop_tt.png)

The plot is made by `make loop` (tt, drawn blocks extracted). The layouts of the core and of the
set-point, made by `make layout-png`:

![Drawn vga_core](doc/vga_core_layout.png)

![Drawn setpoint](doc/setpoint_layout.png)

Planted faults check that the sign-off catches a designer's slip. In the circuits: the detector's
replica tail drawn at the unit size (caught by the function row), its first filter capacitor
drawn ten times too large (caught by the model's phase margin, since the model is fitted to the
circuit), and the bandgap's start-up kick drawn with its drain on pb instead of pg (caught by
bias_startup, with vbg stuck near 0 V). In the logic: an off-by-one reset code (the logic bench). In the layouts: a tap pair's
gates on the wrong tap (LVS) and the last ladder shunt drawn as one unit (the ladder row) in the
core, and a set-point segment in the wrong poly in the schematic but not in the drawn cell (LVS).

On this 8-core machine the whole CI run (`.ci/run` on a clean clone of 2a52a28 with an empty
HOME, the stock flow included) took 5730 s (95.5 minutes), with 5663 s in `signoff run
signoff/homagc.toml` and 17 s and 12 s for the two drawn blocks, and 665 CPU-minutes in all
(regulation 211, settling_low_supply 71, settling 68, acquisition 57, agreement 56, stability 53,
model 24, common_mode 19, as `.ci/run` prints them). The machine runs each deck about twice as
slowly under full load as the one that ran CI of c1cb78c (245 CPU-minutes in 37.1 minutes):
stability, whose decks changed only by vga_amp's new devices, took 53 CPU-minutes against 21.
Since that run the settling deck at 1.62 V and 85 C was added, and the regulation runs went back
to the default step control (`doc/failures.rst` says why), which costs them about 40 %. Either
way the run is beyond the 30-minute aim and the 200 CPU-minutes that keep a 2-core machine within
CI's 120 minutes, and it is listed in `signoff/pending`. On that clone `signoff run` ends in
SIGNOFF PASS for the two drawn blocks and in SIGNOFF OPEN for `signoff/homagc.toml`, whose only
unmet rows are output_offset and acquisition_time, both listed.

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits in
`signoff/homagc.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. There are three configurations:
`signoff/homagc.toml` (kind models) holds every row of the specification and our own rows on the
whole macro, and `signoff/homagc_core.toml` and `signoff/homagc_setpoint.toml` (kind analog) sign
off the two drawn blocks alone. `signoff/pending` holds the two rows of our own that are missed
(acquisition_time, output_offset), the CI time, the detector's coupling corner, the integrator's
clamps at one crossing and the review's findings that no run covers yet.

| Bench | What it runs |
|---|---|
| loop | whole macro, 30 mVpp at 2 MHz, code 8, vc preset near its settled value, judged once settled |
| vga_gain, vga_ac | vga with the bias and the detector as its load: gain law at 2 MHz with the window ends and local slopes, also on the mismatch samples; bandwidth and .noise at maximum gain with the contributors |
| regulation | command: the closed production trim (`homagc/trim.py`) at 27 C and 1.8 V, each code loaded through trim_load and clk, then 4, 30 and 224 mVpp at the corner, with the output offset settled and 20 us after each step |
| settling | whole macro, 6 dB steps 4 to 8, 30 to 60 and 112 to 224 mVpp, each both ways |
| settling_low_supply | the same at 1.62 V and 85 C, 6 dB steps 4 to 8 and 112 to 224 mVpp, each both ways, each level held 60 us; both settling decks print the output common mode at each level |
| acquisition | whole macro with no vc preset: a supply ramp with 4 and with 224 mVpp present, 224 mVpp arriving with vc on its top clamp, and 4 mVpp arriving with vc on its bottom clamp after 800 mVpp |
| common_mode, beat_low, beat_high | whole macro at code 8, 4 and 224 mVpp, one body (`benches/edges.spice`): the driver's common mode 100 mV above and below vcm at 2 MHz, and the beat band's edges of 0.5 and 10 MHz; each prints vc's ripple and the gain law's local slope at the beat (beat_low also the steepest slope of the window), run at reltol 1e-5 |
| detector | the detector driven by the VGA at a fixed vc: balance amplitude, sensitivity D, common mode, coupling corner and loss at 0.5 MHz, both tails' VDS and VDSAT (for the crossings and the loop budget; no row) |
| stability | command: Middlebrook loop gain of every feedback amplifier and loop in the whole macro, with vc held by a DC-only servo; each vc clamp's loop on its limit, its level and its current at the window ends |
| startup | whole macro, supply ramps of 1 and 20 us with no vc preset: start-up time of the bandgap and the PTAT unit, vbg and np against their ranges |
| model | command: the blocks characterised at the corner (gain law over the window, control path AC, a whole-loop run with 2 dB steps for the detector's and integrator's dynamics, the integrator's op-amp gain), the Verilog-A loop fitted to them and run from 4 to 224 mVpp in 1 dB steps: regulation error, f_u and phase margin at every level and at the lowest and highest local slope |
| agreement | command: the same characterisation and model, against the whole macro on transistors at 4, 30 and 224 mVpp (code 8): settled vc in dB of gain through the local slope |
| core_ladder | the extracted core alone (`signoff/homagc_core.toml`): attenuation to each tap |
| setpoint_steps | the extracted set-point alone (`signoff/homagc_setpoint.toml`), driven by the bias cell and loaded by the detector's replica input: the step between neighbouring codes |
| logic, flow | commands: the Icarus bench and reset test, and the stock OpenROAD flow of trim_logic |

The whole-circuit benches share `benches/fixture.spice`: the supply, the macro, 1 pF ADC loads, a
driver through 100 ohm per side at vcm plus `cm_offset` and at the beat `fbeat` (0 V and 2 MHz
unless a deck sets them), and the digital pins through 1 kohm with 2 ns edges. The runs use Gear integration.

## Use

From a fresh clone, with the sky130A kit under `$PDK_ROOT` and the stock flow under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make loop` | sets up the Python packages, netlists the leaves, draws the blocks, runs the whole loop at the typical corner, prints the regulated amplitude and writes `build/loop_tt.png` |
| `make test` | runs the pytest tests of the measurement, trim, loop-gain, loop-break, noise, model-fit, start-up, CPU-time, datasheet and ngspice-run code |
| `make layout` | draws the core and the set-point with Magic into `build/layout/` (`make layout-png` redraws the PNGs) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`) |
| `make edges` | runs the common_mode, beat_low and beat_high benches at every corner at 4 and 224 mVpp and writes `doc/edges.rst`, failed runs included |
| `make xschem` | netlists the leaf schematics into `build/xschem/` |
| `make model` | compiles the Verilog-A loop model with OpenVAF into `build/model/homagc_loop.osdi` |
| `make flow` | runs trim_logic through the stock OpenROAD flow and prints its violations and slacks |
| `make datasheet` | remakes the datasheet's plots and generated tables from the sign-off runs in `build/signoff/` |
| `bash .ci/run` | what CI runs: installs what it uses, builds the logic, runs the tests and `signoff run` |
