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
start-up bench and the anchored phase margin. Every row that the benches judge is met at every
crossing, except that the stability bench gives no margin for vga_amp's common-mode loop at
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
stability, worst PM (deg)       70.6 (bandgap)        68.3 (buffer)     none (cmfb, below)   72.2 (ctrl_cm)
loop, error (dB)                +0.07                 +0.13             -0.04                -0.10
loop, supply current (mA)       0.526                 0.607             0.682                0.544
==============================  ====================  ================  ===================  ================

Failures found at the crossings
-------------------------------

At ff_hot_low_supply the loop gain of vga_amp's common-mode loop has a sharp peak near 0.4 to
0.8 MHz (23 dB at vc 0.4 V, 33 dB at 0.85 V), across which its phase rises by a whole turn at
vc 0.85 and 1.3 V. The phase margin is now unwrapped from the lowest frequency, so that loop
would read about 437 degrees, and the bench fails it rather than print a margin; the former
reading, folded into one turn, gave about 77 degrees. Whether the peak is the loop's own or a
near-zero of the Middlebrook combination has not been run down, so the case is listed in
``signoff/pending``. Every other loop there has 65.8 degrees or more. The sign-off corners show
no such peak.

Earlier runs of vga_gain and of operating-point decks at these points found three faults, each
mended and kept as a point of the gain-law work. At ff, 1.62 V and 85 C the gain law collapsed
(window top 20.4 dB) because vcp and vcn hung a PTAT drop below vdd, the tap pairs were left
with 0.03 V across them, and vga_amp's second stage sat at 0.12 V of tail with its output
common mode at 1.15 to 1.22 V. At ss, 1.62 V and -40 C with low R and C the gain error reached
-1.00 dB. ``doc/failures.rst`` gives each cause and fix.

The noise stretch of 15 nV/rtHz is missed at every crossing, as at the sign-off corners.
