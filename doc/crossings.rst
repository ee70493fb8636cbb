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

The figures come from the run of ``make crossings`` on the tree of the commit that added this
page. Every row that the benches judge is met at every crossing.

==========================  ==================  ==============  =================  ==============
Bench, figure               ss_cold_rc_typical  ss_cold_rc_low  ff_hot_low_supply  ff_hot_rc_high
==========================  ==================  ==============  =================  ==============
startup, time (us)          0                   0               0                  0
vga_gain, range (dB)        44.12               44.61           42.23              42.11
vga_gain, error (dB)        -0.68/+0.63         -0.65/+0.61     -0.61/+0.57        -0.65/+0.65
vga_gain, top/bottom (dB)   38.41/-4.56         38.00/-5.38     39.01/-2.66        39.96/-1.35
vga_ac, gain (dB)           38.50               38.08           39.15              40.08
vga_ac, bandwidth (MHz)     22.8                26.6            23.6               18.3
vga_ac, noise (nV/rtHz)     16.4                15.7            19.8               21.1
vga_ac, servo corner (kHz)  89                  118             122                68
vga_ac, output CM (V)       0.916               0.902           0.892              0.871
detector, balance (dB)      +0.07               +0.14           -0.11              -0.21
detector, D (mV)            26.9                26.3            23.2               23.9
stability, worst PM (deg)   54.8 (vcm)          52.6 (vcm)      50.3 (vcm)         54.1 (vcm)
loop, error (dB)            +0.11               +0.18           -0.05              -0.13
loop, supply current (mA)   0.517               0.596           0.679              0.540
==========================  ==================  ==============  =================  ==============

Failures found at the crossings
-------------------------------

Earlier runs of vga_gain and of operating-point decks at these points found three faults, each mended and kept as a
point of the gain-law work. At ff, 1.62 V and 85 C the gain law collapsed (window top 20.4 dB)
because vcp and vcn hung a PTAT drop below vdd, the tap pairs were left with 0.03 V across them,
and vga_amp's second stage sat at 0.12 V of tail with its output common mode at 1.15 to 1.22 V.
At ss, 1.62 V and -40 C with low R and C the gain error reached -1.00 dB. ``doc/failures.rst``
gives each cause and fix.

The last run also showed a fault of the measurement: the stability bench gave the integrator's
loop 436.47 degrees at ff_hot_low_supply, a whole turn of phase picked up at 0.1 Hz. The margin
is now taken modulo 360 degrees (76.47 degrees there); that bench was not run again at the
crossings after the change.

The noise stretch of 15 nV/rtHz is missed at every crossing, as at the sign-off corners.

Changes since that run
----------------------

Three changes came after the run above, and ``make crossings`` was not run again in full. The
vcm amplifier got a nulling resistor, after which the stability bench at ff_hot_low_supply and
ss_cold_rc_low (``signoff sim`` of that bench alone, with the new bias schematic) gave the vcm
loop 75.8 and 77.4 degrees, against 50.3 and 52.6 above, with every other loop unchanged. The
offset servo's sense tails in vga_amp became stacks of four devices, and the set-point is now
simulated from its drawn layout. Neither was run at the crossings, so the table above does not
cover them.
