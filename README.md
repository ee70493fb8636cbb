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

This is a first cut under construction. The leaf cells are hand-written SPICE subcircuits in
`cells/`, the levels above them are in `spice/`, and the benches are plain ngspice decks in
`benches/`. Blocks written so far: `bias`, `det`, `setpoint`, `integ`, and `trim_logic`
(SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells and simulated as the kit's
transistor netlists). First cuts of `vga_core` and `vga_amp` are in the tree and have not been run in a sign-off
bench; `vga_interp`, `vga_ctrl` and the hand-written `vga` level are not written yet, so the whole
loop does not run. Every row that is not met, and every part that is not
built, is listed in `signoff/pending`.

## Results

No row of the specification is met yet. The only figures so far are block figures from the
schematic at the typical corner, made by development decks that are not part of the sign-off run:
the detector's zero crossing at 250.4 mVpp with code 8, and the integrator's op-amp phase margin of
86.6 degrees (`benches/stability_det.sp`).

## Sign-off

The project needs the `signoff` command, which judges every bench against the locked limits in
`signoff/homagc.limits.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Use

From a fresh clone, with the sky130A kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make loop` | runs the whole loop at the typical corner through `signoff sim` (needs the VGA blocks) |
| `bash .ci/run` | installs the Python packages, builds the logic, runs pytest and `signoff run` |

The timing of one whole-loop transient and of the whole CI run is not measured yet.
