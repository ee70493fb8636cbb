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
