Crossings
=========

The sign-off corners pair slow devices with cold, low supply and high R and C, and fast devices
with hot, high supply and low R and C. The crossings below take the other combinations that the
specification's ranges allow, and each block's shortest bench runs there once, outside CI, with
``make crossings`` (configuration ``crossings/crossings.toml``, logs in ``build/crossings/``).
The core is the extracted layout and the rest is schematic.

=====================  =======  ======  =====  =============
Crossing               Process  Supply  Temp   R and C
=====================  =======  ======  =====  =============
ss_cold_rc_typical     ss       1.62 V  -40 C  typical
ss_cold_rc_low         ss       1.62 V  -40 C  low
ff_hot_low_supply      ff       1.62 V  85 C   low
ff_hot_rc_high         ff       1.98 V  85 C   high
=====================  =======  ======  =====  =============

Results
-------

The figures come from one run of ``make crossings`` on commit a4b519e, after the tap copies in
vga_interp, the wider ladder units, the bandgap's larger pair and mirrors, the whole-macro
start-up bench and the anchored phase margin. The stability bench at ff_hot_low_supply was run
again on commit 885d61f, after vga_amp's first stage was put on a divider load (below). Every row
that the benches judge is met at every crossing, except the integrator's clamps at
ff_hot_low_supply (below).

==============================  ====================  ================  ===================  ================
Bench, figure                   ss_cold_rc_typical    ss_cold_rc_low    ff_hot_low_supply    ff_hot_rc_high
==============================  ====================  ================  ===================  ================
startup, time (us)              0.23                  0.18              0.05                 0.00
startup, vbg (V)                0.899                 0.899             0.901                0.903
vga_gain, range (dB)            43.30                 43.61             42.53                42.49
vga_gain, error (dB)            -0.63/+0.60           -0.61/+0.60       -0.72/+0.71          -0.66/+0.69
vga_gain, top/bottom (dB)       39.08/-4.22           38.61/-5.00       38.70/-3.83          39.71/-2.78
vga_gain, slope in use (dB/V)   33.6                  34.4              30.4                 30.3
vga_ac, gain (dB)               39.16                 38.67             38.81                39.82
vga_ac, bandwidth (MHz)         23.2                  27.2              24.1                 18.6
vga_ac, noise (nV/rtHz)         15.8                  15.2              20.1                 21.3
vga_ac, servo corner (kHz)      87                    115               114                  64
vga_ac, output CM (V)           0.915                 0.902             0.896                0.872
detector, balance (dB)          +0.06                 +0.14             -0.07                -0.26
detector, D (mV)                26.9                  26.3              23.2                 24.0
stability, worst PM (deg)       70.6 (bandgap)        68.3 (buffer)     67.8 (clamp_top)     72.2 (ctrl_cm)
loop, error (dB)                +0.07                 +0.13             -0.04                -0.10
loop, supply current (mA)       0.526                 0.607             0.682                0.544
==============================  ====================  ================  ===================  ================

Failures found at the crossings
-------------------------------

At ff_hot_low_supply the integrator's clamps miss their limits. The top clamp carries 95 nA at
vc 1.3 V against the bench's 10 nA, which leaves the op-amp 3.1 dB of DC gain at that vc, and the
bottom clamp stops vc at 0.149 V, 0.151 V beyond the window against 0.15 V. Every loop there has
67.8 degrees or more. The run on 41494cc, before the divider load, gave the same clamp figures,
so the clamps were not changed by it, and the case is listed in ``signoff/pending``. That run also
showed the integrator's loop gain with its phase climbing half a turn near 0.5 MHz at vc 0.4 and
0.85 V, because vga_amp's output common mode then followed vc into the detector. With the divider
load the integrator's loop has 68.5 degrees and the common-mode loop 78.7 degrees there. The sharp
peak in the common-mode loop that an earlier run at a4b519e found near 0.4 to 0.8 MHz did not
appear in either run.

Earlier runs of vga_gain and of operating-point decks at these points found three faults, each
mended and kept as a point of the gain-law work. At ff, 1.62 V and 85 C the gain law collapsed
(window top 20.4 dB) because vcp and vcn hung a PTAT drop below vdd, the tap pairs were left
with 0.03 V across them, and vga_amp's second stage sat at 0.12 V of tail with its output
common mode at 1.15 to 1.22 V. At ss, 1.62 V and -40 C with low R and C the gain error reached
-1.00 dB. ``doc/failures.rst`` gives each cause and fix.

The noise stretch of 15 nV/rtHz is missed at every crossing, as at the sign-off corners.
