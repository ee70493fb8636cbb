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
(`vga_core`) are drawn in Magic and simulated extracted. Every row of the specification that is
judged on transistors is met at tt, ss_cold and ff_hot and, where it has samples, on the eight
mismatch samples. What is not built yet is the Verilog-A loop model with its three rows and its
planted fault, and the xschem schematics of the leaf cells; these stand in `signoff/pending`.

The leaf cells are hand-written SPICE subcircuits in `cells/`, the levels above them (`vga`,
`homagc`) are in `spice/`, and the benches are in `benches/`. `layout/vga_core.tcl` draws the core.
`trim_logic` is SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells with its register's
clock gated by the kit's dlclkp_1 and buffered by a clkbuf_2. In the whole-circuit runs it acts as
that netlist, with each kit cell extracted from its drawn layout by `signoff` (the kit's SPICE of its
cells has no junction areas).

| Block | What it is |
|---|---|
| vga_core | golden-ratio ladder (1.05 kohm units, last section R-0.5R with its centre at vcm) and six NMOS tap pairs in weak inversion, drawn common-centroid (5422 um2) |
| vga_interp | five weak-inversion steering pairs in a cascade on a PTAT replica current, thresholds on PTAT-fed poly strings, tap tails mirrored up (Ie 24 uA PTAT), leakage return |
| vga_ctrl | vc to vcp/vcn about the pivot through poly and a translinear cell with a PTAT over flat current gain, common-mode loop on vcp/vcn |
| vga_amp | cascoded 48 kohm tap loads (tap-stage gain 12), two resistor-ratio stages on PTAT tails, split-load common-mode loop, offset servo (70 to 120 kHz corner) |
| det | AC coupling, min-follower full-wave rectifier and its replica on the set-point, two filter poles, sized for matching |
| setpoint | buffered bandgap voltage into a 16-tap poly string, 0.25 dB per tap |
| integ | folded-cascode op-amp integrator (100 dB at the detector's common mode) with a series zero |
| bias | Banba bandgap on the kit pnp (0.90 V), poly-referenced 10 uA mirrors, PTAT unit from a second pnp core, vcm and pivot |
| trim_logic | trim register behind a clock gate, one-hot decoder to the set-point switches |

## Results

The figures come from the sign-off run `signoff run signoff/homagc.toml` in `.ci/run` on a clean
clone of this tree (`build/signoff/homagc/spec/values.csv` and each bench's log under
`build/signoff/homagc/spec/`). `vga_core` is the extracted layout (capacitance
only) in every run; the other blocks are schematic, so `signoff` labels the figures "schematic".

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, regulated output (30 mVpp, code 8) | +-1 dB | +0.04 dB | | | met |
| function | +-1.5 dB | +0.04 dB | +0.06 dB | -0.02 dB | met |
| supply_current | 1.2 mA | 0.579 mA | | | met |
| gain_range | 40 dB | 42.83 dB | 43.73 dB | 42.16 dB | met |
| gain_error | +-1 dB | -0.59/+0.60 dB | -0.72/+0.67 dB | -0.57/+0.60 dB | met |
| noise, core extracted | 25 nV/rtHz | 18.4 | 17.1 | 19.5 | met (stretch 15 missed) |
| bandwidth, core extracted | 10 MHz | 21.9 MHz | 20.2 MHz | 24.1 MHz | met |
| regulation, 4/30/224 mVpp after trim | +-0.5 dB | +0.02 to +0.04 dB | +0.04 to +0.05 dB | -0.02 to -0.01 dB | met |
| regulation_mismatch, 8 samples at tt | +-0.5 dB | -0.13 to +0.16 dB | | | met |
| output_offset (own row), 8 samples at tt | +-20 mV | -16.8 to +14.4 mV | | | met |
| settling, 6 dB steps at 4, 30 and 112 mVpp | 20 us | 4.5 to 10.5 us | 5.0 to 12.0 us | 4.0 to 9.5 us | met |
| acquisition_error (own row) | +-1.5 dB | +0.03 to +0.05 dB | +0.04 to +0.06 dB | -0.03 to -0.01 dB | met |
| acquisition_time (own row) | 100 us | 19 to 39.5 us | 15.5 to 45.5 us | 27 to 36 us | met |
| amplifier_stability | 45 deg | 52.5 deg (vcm) | 56.7 deg (vcm) | 49.7 deg (vcm) | met |
| integrator_dc_gain (own row) | 72 dB | 107.4 dB | 101.0 dB | 102.9 dB | met |
| bias_startup | 10 us | 0 us | 0 us | 0 us | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met (Icarus, RTL) |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 36.2 ns, 0.095 ns | | | met (stock flow, ss_100C_1v60 and ff_n40C_1v95) |
| phase_margin, model_agreement, model_regulation | | | | | no model yet |

The core alone is signed off by `signoff run signoff/homagc_core.toml` (kind analog): zero DRC
errors in the kit's KLayout deck and Magic's full rules, an LVS match, and the ladder's
attenuation to tap 5, 43.167 dB at every corner against 43.17 +-0.1 dB, on the extracted core.

The benches print more than the rows judge. vga_gain gives the gain at the window ends (39.45 and
-2.83 dB at tt, top at least 38.68 dB and bottom at most -2.49 dB at every corner) and the local
slope, which stays above half its mean at the gains for 4 and 224 mVpp. vga_ac gives the noise
contributors at maximum gain (at tt: tap pair 17.4, tap load 3.6, ladder and source 2.1, vga_amp
4.2 nV/rtHz) and the servo's corner. The regulation bench gives the trim code, the settled vc at
each level as the RSSI reading (1.197, 0.797 and 0.381 V at tt for 4, 30 and
224 mVpp, 1.216, 0.825 and 0.414 V at ss_cold, 1.198, 0.791 and 0.375 V at ff_hot, a slope of about
-23.3 mV/dB), the set-point's drift from 27 C and the spread between levels (within 0.06 dB).
The stability bench gives each loop's phase margin and crossover at vc of 0.4, 0.85 and 1.3 V, and
the detector bench the detector's sensitivity D (24.8 mV at tt), its balance and its common mode.
`doc/crossings.rst` has the same benches at the crossings of the ranges, and `doc/failures.rst`
every failure found on the way, with its cause and fix.

Some margins are thin or some plan targets are not reached, though no row misses. The noise
stretch of 15 nV/rtHz is missed (17.1 to 19.5 nV/rtHz). The vcm amplifier in bias has 49.7
degrees at ff_hot. The vga_ctrl loop crosses over near 0.9 MHz, below the plan's 3 MHz for
control-path poles. pb runs about 10 % low at ss_cold, where its regular-threshold diode needs
1.43 V. The off tap pairs couple the input into the summing node, which lifts the gain at the
window bottom by 0.6 to 1.0 dB at 2 MHz.

![Whole loop at tt](doc/loop_tt.png)

The plot is made by `make loop` (tt, core extracted). The layout of the core, made by
`make layout-png`:

![Drawn vga_core](doc/vga_core_layout.png)

Planted faults check that the sign-off catches a designer's slip: a set-point string segment in
the wrong poly (caught by the function row), an off-by-one reset code in the logic (the logic
bench), and in the core's layout a tap pair's gates on the wrong tap (LVS) and the last ladder
shunt drawn as one unit (the ladder row).

One whole-loop transient of 40 us takes about 45 s on one thread, a regulation run (trim and three
levels, 180 us, at the tighter tolerance that the register needs) about 5 minutes and a settling
run (350 us) about 6 minutes. On 8 cores the whole CI run (`.ci/run` on a clean clone with an empty
HOME, the stock flow included) took 16 to 17 minutes in two runs, the last with 969 s in
`signoff run signoff/homagc.toml` and 11 s in `signoff run signoff/homagc_core.toml`; `make loop`
as the first command on that clone worked.

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits in
`signoff/homagc.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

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
| core_ladder | the extracted core alone (`signoff/homagc_core.toml`): attenuation to each tap |
| logic, flow | commands: the Icarus bench and reset test, and the stock OpenROAD flow of trim_logic |

The whole-circuit benches share `benches/fixture.spice`: the supply, the macro, 1 pF ADC loads, a
driver that follows vcm through 100 ohm per side, and the digital pins through 1 kohm with 2 ns
edges. The runs use Gear integration.

## Use

From a fresh clone, with the sky130A kit under `$PDK_ROOT` and the stock flow under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make loop` | sets up the Python packages, draws the core, runs the whole loop at the typical corner, prints the regulated amplitude and writes `build/loop_tt.png` |
| `make test` | runs the pytest tests of the measurement, trim, loop-gain, noise and ngspice-run code |
| `make layout` | draws the core with Magic into `build/layout/vga_core.gds` (`make layout-png` redraws the PNG) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (`doc/crossings.rst`) |
| `bash .ci/run` | what CI runs: installs what it uses, builds the logic, runs the tests and `signoff run` |
