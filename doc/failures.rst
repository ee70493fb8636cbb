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
