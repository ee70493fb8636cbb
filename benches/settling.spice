* Whole loop for the settling decks, which set the input schedule through their source vamp
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice
.include $ROOT/benches/fixture.spice

* start near the control voltage for 4 mVpp
.ic v(rssi)=1.1

.control
set num_threads=1
save v(outp) v(outn) v(rssi)
tran 10n 360u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
let out_cm = (v(outp)+v(outn))/2
wrdata settling_wave.txt vout vc_wave out_cm
.endc
