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
(`vga_core`) and the set-point (`setpoint`) are drawn in Magic and simulated extracted. Every
row of the specification is met at tt, ss_cold and ff_hot and, where it has samples, on the
eight mismatch samples. That holds for the rows judged on transistors and for the three rows of
the Verilog-A loop model (phase margin across the gain range, the full regulation sweep, and the
model's agreement with the transistors). The noise stretch of 15 nV/rtHz is missed. `doc/datasheet.rst` is the datasheet.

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
| vga_core | golden-ratio ladder (1.05 kohm units, last section R-0.5R with its centre at vcm) and six NMOS tap pairs in weak inversion, drawn common-centroid (5422 um2) |
| vga_interp | five weak-inversion steering pairs in a cascade on a PTAT replica current, thresholds on PTAT-fed poly strings, tap tails mirrored up (Ie 24 uA PTAT), leakage return |
| vga_ctrl | vc to vcp/vcn about the pivot through poly and a translinear cell with a PTAT over flat current gain, common-mode loop on vcp/vcn |
| vga_amp | cascoded 48 kohm tap loads (tap-stage gain 12), two resistor-ratio stages on PTAT tails, split-load common-mode loop, offset servo (70 to 120 kHz corner) on stacked sense tails |
| det | AC coupling, min-follower full-wave rectifier and its replica on the set-point, two filter poles, sized for matching |
| setpoint | buffered bandgap voltage into a 16-tap poly string, 0.25 dB per tap, drawn in Magic (9996 um2) |
| integ | folded-cascode op-amp integrator (100 dB at the detector's common mode) with a series zero |
| bias | Banba bandgap on the kit pnp (0.90 V), poly-referenced 10 uA mirrors, PTAT unit from a second pnp core, vcm amplifier with a nulled Miller zero, pivot |
| trim_logic | trim register behind a clock gate, one-hot decoder to the set-point switches |

## Results

`doc/datasheet.rst` is the datasheet, with every row at every corner, its margin and its source
in a table generated from the sign-off runs. The figures below come from the same runs:
`signoff run` of each configuration in `.ci/run` on a clean clone of this tree. `vga_core` and
`setpoint` are their extracted layouts (capacitance only) in every run and the other blocks are
schematic, so `signoff` labels the figures "schematic"; the three rows of the model bench and
the agreement bench come from the Verilog-A model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, regulated output (30 mVpp, code 8) | +-1 dB | +0.02 dB | | | met |
| function | +-1.5 dB | +0.02 dB | +0.04 dB | -0.01 dB | met |
| supply_current | 1.2 mA | 0.579 mA | | | met |
| gain_range | 40 dB | 42.83 dB | 43.73 dB | 42.16 dB | met |
| gain_error | +-1 dB | -0.59/+0.60 dB | -0.72/+0.67 dB | -0.57/+0.60 dB | met |
| noise, core extracted | 25 nV/rtHz | 18.4 | 17.1 | 19.5 | met (stretch 15 missed) |
| bandwidth, core extracted | 10 MHz | 22.1 MHz | 20.3 MHz | 24.7 MHz | met |
| regulation, 4/30/224 mVpp after trim | +-0.5 dB | +0.02 to +0.03 dB | +0.04 to +0.05 dB | -0.03 to -0.02 dB | met |
| regulation_mismatch, 8 samples at tt | +-0.5 dB | -0.03 to +0.39 dB | | | met |
| output_offset (own row), 8 samples at tt | +-20 mV | -13.7 to +10.7 mV | | | met |
| settling, 6 dB steps at 4, 30 and 112 mVpp | 20 us | 4.5 to 11 us | 5.0 to 12 us | 4.0 to 9.5 us | met |
| acquisition_error (own row) | +-1.5 dB | +0.03 to +0.05 dB | +0.04 to +0.06 dB | -0.03 to -0.01 dB | met |
| acquisition_time (own row) | 100 us | 18.5 to 39.5 us | 15.5 to 46 us | 27 to 36.5 us | met |
| amplifier_stability | 45 deg | 71.8 deg (buffer) | 68.0 deg (bandgap) | 66.3 deg (buffer) | met |
| integrator_dc_gain (own row) | 72 dB | 107.4 dB | 101.0 dB | 102.9 dB | met |
| bias_startup | 10 us | 0 us | 0 us | 0 us | met |
| phase_margin, model | 60 deg | 82.3 deg | 82.2 deg | 82.6 deg | met |
| model_regulation, 4 to 224 mVpp in 1 dB steps | +-0.5 dB | +0.03 dB | +0.06 dB | -0.05 dB | met |
| model_agreement, settled vc at 4/30/224 mVpp | +-1 dB | -0.10 to +0.27 dB | -0.11 to +0.30 dB | -0.16 to -0.01 dB | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met (Icarus, RTL) |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 36.2 ns, 0.095 ns | | | met (stock flow, ss_100C_1v60 and ff_n40C_1v95) |

The drawn blocks are signed off alone by `signoff run signoff/homagc_core.toml` and
`signoff run signoff/homagc_setpoint.toml` (kind analog): zero DRC errors in the kit's KLayout
deck and Magic's full rules, an LVS match, the ladder's attenuation to tap 5 (43.167 dB at every
corner against 43.17 +-0.1 dB) and the set-point's step between neighbouring codes (0.248 to
0.264 dB against 0.2 to 0.3 dB), both on the extracted layout.

The benches print more than the rows judge. vga_gain gives the gain at the window ends (39.42 and
-2.85 dB at tt, top at least 38.66 dB and bottom at most -2.56 dB at every corner) and the local
slope. vga_ac gives the noise contributors at maximum gain (at tt: tap pair 17.4, tap load 3.6,
ladder and source 2.1, vga_amp 4.2 nV/rtHz) and the servo's corner. The regulation bench gives
the trim code, the settled vc at each level as the RSSI reading (about -23 mV/dB), the set-point's
drift from 27 C and the spread between levels. The model bench gives its fitted parameters, the
loop's f_u at every level (40 to 80 kHz over the corners, above the 23 kHz that a 20 us settling
needs) and the model's own settling after the settling bench's steps (4.4 to 9.7 us). The
stability bench gives each loop's phase margin and crossover at vc of 0.4, 0.85 and 1.3 V.
`doc/crossings.rst` has the shortest benches at the crossings of the ranges, and `doc/failures.rst`
every failure found on the way, with its cause and fix.

Some margins are thin or some plan targets are not reached, though no row misses. The noise
stretch of 15 nV/rtHz is missed (17.1 to 19.5 nV/rtHz). One mismatch sample ends 0.39 dB off
after trim, because on that sample the regulated output moves by about 0.30 dB per code above
code 8 instead of 0.25 dB, which a trim from one measured amplitude cannot see. pb runs about 10 %
low at ss_cold, where its regular-threshold diode needs 1.43 V. The off tap pairs couple the
input into the summing node, which lifts the gain at the window bottom by 0.6 to 1.0 dB at 2 MHz.

![Whole loop at tt](doc/loop_tt.png)

The plot is made by `make loop` (tt, drawn blocks extracted). The layouts of the core and of the
set-point, made by `make layout-png`:

![Drawn vga_core](doc/vga_core_layout.png)

![Drawn setpoint](doc/setpoint_layout.png)

Planted faults check that the sign-off catches a designer's slip. In the circuits: the detector's
replica tail drawn at the unit size (caught by the function row), and its first filter capacitor
drawn ten times too large (caught by the model's phase margin, since the model is fitted to the
circuit). In the logic: an off-by-one reset code (the logic bench). In the layouts: a tap pair's
gates on the wrong tap (LVS) and the last ladder shunt drawn as one unit (the ladder row) in the
core, and a set-point segment in the wrong poly in the schematic but not in the drawn cell (LVS).

One whole-loop transient of 40 us takes about 75 s on one thread, a regulation run (trim and three
levels, 180 us, at the tighter tolerance that the register needs) about 6 to 7 minutes, a settling
run (350 us) about 7 minutes, the model bench about 2 minutes and the agreement bench about
6 minutes. On 8 cores the whole CI run (`.ci/run` on a clean clone with an empty HOME, the stock
flow included) took 28.9 and 29.0 minutes in two runs, the last with 1696 s in
`signoff run signoff/homagc.toml` and 10 s and 7 s for the two drawn blocks, so it is close to its
30-minute aim. `make loop` as the first command on that clone worked. `signoff run --release` on
each configuration of that clone ends in SIGNOFF PASS.

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits in
`signoff/homagc.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. There are three configurations:
`signoff/homagc.toml` (kind models) holds every row of the specification and our own rows on the
whole macro, and `signoff/homagc_core.toml` and `signoff/homagc_setpoint.toml` (kind analog) sign
off the two drawn blocks alone. `signoff/pending` is empty.

| Bench | What it runs |
|---|---|
| loop | whole macro, 30 mVpp at 2 MHz, code 8, vc preset near its settled value |
| vga_gain, vga_ac | vga with the bias and the detector as its load: gain law at 2 MHz with the window ends and local slopes, bandwidth and .noise at maximum gain with the contributors |
| regulation | command: the production trim (`homagc/trim.py`) at 27 C and 1.8 V, the code loaded through trim_load and clk, then 4, 30 and 224 mVpp at the corner, with the output offset settled and 20 us after each step |
| settling | whole macro, 6 dB steps 4 to 8, 30 to 60 and 112 to 224 mVpp, each both ways |
| acquisition | whole macro with no vc preset: a supply ramp with 4 and with 224 mVpp present, and 224 mVpp after vc has run to its top limit |
| detector | the detector driven by the VGA at a fixed vc: balance amplitude, sensitivity D, common mode (for the crossings and the loop budget; no row) |
| stability | command: Middlebrook loop gain of every feedback amplifier and loop in the whole macro, with vc held by a DC-only servo |
| startup | bias cell, fast and slow supply ramps, the bandgap and the PTAT unit |
| model | command: the blocks characterised at the corner (gain law over the window, control path AC, a whole-loop run with 2 dB steps for the detector's and integrator's dynamics, the integrator's op-amp gain), the Verilog-A loop fitted to them and run from 4 to 224 mVpp in 1 dB steps: regulation error, f_u and phase margin at every level and at the lowest and highest local slope |
| agreement | command: the same characterisation and model, against the whole macro on transistors at 4, 30 and 224 mVpp (code 8): settled vc in dB of gain through the local slope |
| core_ladder | the extracted core alone (`signoff/homagc_core.toml`): attenuation to each tap |
| setpoint_steps | the extracted set-point alone (`signoff/homagc_setpoint.toml`), driven by the bias cell and loaded by the detector's replica input: the step between neighbouring codes |
| logic, flow | commands: the Icarus bench and reset test, and the stock OpenROAD flow of trim_logic |

The whole-circuit benches share `benches/fixture.spice`: the supply, the macro, 1 pF ADC loads, a
driver that follows vcm through 100 ohm per side, and the digital pins through 1 kohm with 2 ns
edges. The runs use Gear integration.

## Use

From a fresh clone, with the sky130A kit under `$PDK_ROOT` and the stock flow under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make loop` | sets up the Python packages, netlists the leaves, draws the blocks, runs the whole loop at the typical corner, prints the regulated amplitude and writes `build/loop_tt.png` |
| `make test` | runs the pytest tests of the measurement, trim, loop-gain, noise, model-fit, datasheet and ngspice-run code |
| `make layout` | draws the core and the set-point with Magic into `build/layout/` (`make layout-png` redraws the PNGs) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`) |
| `make xschem` | netlists the leaf schematics into `build/xschem/` |
| `make model` | compiles the Verilog-A loop model with OpenVAF into `build/model/homagc_loop.osdi` |
| `make flow` | runs trim_logic through the stock OpenROAD flow and prints its violations and slacks |
| `make datasheet` | remakes the datasheet's plots and generated tables from the sign-off runs in `build/signoff/` |
| `bash .ci/run` | what CI runs: installs what it uses, builds the logic, runs the tests and `signoff run` |
