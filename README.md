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

This is the first cut. Every block is transistors and kit resistors and capacitors, and the whole
loop regulates at the typical corner for 30 mVpp. Every row of the specification that is judged on
transistors has its bench; most of them still miss at one corner or more, and the Verilog-A loop
model, the drawn core and the xschem schematics are not built yet. Every row that is not met, and
every part that is not built, is listed in `signoff/pending`.

The leaf cells are hand-written SPICE subcircuits in `cells/`, the levels above them (`vga`,
`homagc`) are in `spice/`, and the benches are in `benches/`. `trim_logic` is SystemVerilog,
synthesised by Yosys to sky130_fd_sc_hd cells with its register's clock gated by the kit's
dlclkp_1 and buffered by a clkbuf_2. In the whole-circuit runs it acts as that netlist, with each
kit cell extracted from its drawn layout by `signoff` (the kit's SPICE of its cells has no junction
areas), because the register and decoder add only about 30 gates to the transient.

| Block | What it is |
|---|---|
| vga_core | golden-ratio ladder (1.05 kohm units, last section R-0.5R with its centre at vcm) and six NMOS tap pairs |
| vga_interp | five degenerated steering pairs against two threshold strings, cascaded through mirrors so that no current is subtracted |
| vga_ctrl | vc to vcp/vcn about the 0.8 V pivot, two-stage op-amp and poly divider |
| vga_amp | 20 kohm tap load, fixed gain, common-mode loop, gm-C offset servo (17.6 kHz corner) |
| det | AC coupling (130 kHz), min-follower full-wave rectifier and its replica on the set-point, two filter poles |
| setpoint | buffered 0.9 V reference into a 16-tap poly string, 0.25 dB per tap |
| integ | two-stage op-amp integrator with a series zero |
| bias | Banba bandgap on the kit pnp (0.90 V), poly-referenced 10 uA mirrors, vcm and pivot |
| trim_logic | trim register behind a clock gate, one-hot decoder to the set-point switches |

## Results

All figures come from the schematic (no layout is extracted yet), from the sign-off run
`signoff run signoff/homagc.toml` of this tree (`build/signoff/homagc/spec/values.csv` and each
bench's log under `build/signoff/homagc/spec/`).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, regulated output (30 mVpp, code 8) | +-1 dB | -0.73 dB | | | met |
| function | +-1.5 dB | -0.73 dB | -2.56 dB | -0.12 dB | missed at ss_cold |
| supply_current | 1.2 mA | 0.578 mA | | | met |
| gain_range | 40 dB | 41.63 dB | 46.24 dB | 39.46 dB | missed at ff_hot |
| gain_error | +-1 dB | -0.78/+0.85 dB | -1.43/+1.27 dB | -0.63/+0.85 dB | missed at ss_cold |
| noise (core extracted) | 25 nV/rtHz | 33.7 | 24.4 | 42.4 | missed; schematic only |
| bandwidth (core extracted) | 10 MHz | 98.0 MHz | 27.6 MHz | 93.4 MHz | met on the schematic |
| regulation, 4/30/224 mVpp after trim | +-0.5 dB | -5.74/-0.02/+1.94 | -19.88/-2.54/+11.60 | -2.50/+0.88/+1.02 | missed |
| regulation_mismatch, 8 samples at tt | +-0.5 dB | -8.19 to +2.23 | | | missed (30 mVpp within -0.41/+0.17) |
| settling, 6 dB steps | 20 us | 5.5 to 10.5 us (4/8 mVpp not regulated) | not regulated | 7 to 23 us (8 to 4 not regulated) | missed |
| amplifier_stability | 45 deg | 35.0 deg (common-mode loop) | not measured | 32.4 deg (common-mode loop) | missed |
| bias_startup | 10 us | 0 us | 0 us | 0 us | met (bandgap only) |
| logic_bench, logic_reset | 0 | 0, 0 | | | met (Icarus, RTL) |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 36.2 ns, 0.095 ns | | | met (stock flow, ss_100C_1v60 and ff_n40C_1v95) |
| phase_margin, model_agreement, model_regulation | | | | | no model yet |

The benches print more than the rows judge. The loop bench gives, at tt, the output DC offset
(0.05 mV, no driver offset and no mismatch), the vc ripple (0.23 mVpp) and the gain modulation at
twice the beat frequency estimated as the vc ripple times the mean 42 dB/V slope (0.010 dB
peak-to-peak). The regulation bench gives the trim code (11 at tt, 10 at ss_cold, 12 at ff_hot),
the settled vc at each level as the RSSI reading (1.169, 0.907 and 0.535 V at tt for 4, 30 and
224 mVpp) and the output offset, which reaches 29 mV on the mismatch samples. The stability bench
gives each loop's phase margin and crossover at vc of 0.4, 0.85 and 1.3 V:

| Loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| bandgap core | 73.5 deg, 9.8 MHz | 70.2 deg, 15.0 MHz | 76.1 deg, 6.3 MHz |
| vcm amplifier | 59.1 deg, 14.5 MHz | 62.2 deg, 12.5 MHz | 57.0 deg, 16.5 MHz |
| set-point buffer | 98.5 deg, 5.2 MHz | 104.7 deg, 5.0 MHz | 93.6 deg, 5.6 MHz |
| vga_ctrl op-amp | 84.0 deg, 2.1 MHz | 85.1 deg, 6.8 kHz | 74.5 deg, 9.4 MHz |
| integrator op-amp | 88.8 deg, 0.98 MHz | no crossover at 0.85 V | 79.2 deg, 1.8 MHz |
| vga_amp common-mode loop | 35.0 deg, 58 MHz | 52.5 deg, 41 MHz | 32.4 deg, 61 MHz |
| offset servo | 115.0 deg, 31 kHz | 101.4 deg, 0.54 kHz | 104.2 deg, 20 kHz |
| integrator op-amp DC gain | 27.4 dB | -0.1 dB | 57.2 dB |

At ss_cold the integrator cannot hold vc at 0.4 V (it stops at 0.687 V), so that corner is not
measured and the bench fails there. `doc/failures.rst` explains each miss that is understood.

![Whole loop at tt](doc/loop_tt.png)

The plot is made by `make loop` (schematic, tt). One whole-loop transient of 40 us takes about
40 s on one thread, a regulation run (trim and three levels, 180 us) about 3.5 minutes and a
settling run (350 us) about 6 minutes. On 8 cores the whole CI run (`.ci/run` on a clean clone,
the stock flow included) took 9 and 10 minutes in two runs (524 and 597 s of it in `signoff run`),
and `make loop` on a fresh clone took 1 minute.

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits in
`signoff/homagc.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Bench | What it runs |
|---|---|
| loop | whole macro, 30 mVpp at 2 MHz, code 8, vc preset near its settled value |
| vga_gain, vga_ac | vga with the bias and the detector as its load: gain law at 2 MHz, bandwidth and .noise at maximum gain |
| regulation | command: the production trim (`homagc/trim.py`) at 27 C and 1.8 V, the code loaded through trim_load and clk, then 4, 30 and 224 mVpp at the corner |
| settling | whole macro, 6 dB steps 4 to 8, 30 to 60 and 112 to 224 mVpp, each both ways |
| stability | command: Middlebrook loop gain of every feedback amplifier and loop in the whole macro, with vc held by a DC-only servo |
| startup | bias cell, fast and slow supply ramps |
| logic, flow | commands: the Icarus bench and reset test, and the stock OpenROAD flow of trim_logic |

The whole-circuit benches share `benches/fixture.spice`: the supply, the macro, 1 pF ADC loads, a
driver that follows vcm through 100 ohm per side, and the digital pins through 1 kohm with 2 ns
edges. The runs use Gear integration.

## Use

From a fresh clone, with the sky130A kit under `$PDK_ROOT` and the stock flow under `$FLOW_HOME`:

| Command | What it does |
|---|---|
| `make loop` | sets up the Python packages, runs the whole loop at the typical corner, prints the regulated amplitude and writes `build/loop_tt.png` |
| `make test` | runs the pytest tests of the measurement, trim, loop-gain and ngspice-run code |
| `bash .ci/run` | what CI runs: installs what it uses, builds the logic, runs the tests and `signoff run` |
