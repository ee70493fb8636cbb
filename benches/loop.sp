HOMAGC whole loop, 30 mVpp at 2 MHz, trim code 8
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice
.include $ROOT/benches/fixture.spice

vamp amp 0 30m

* start near the settled control voltage
.ic v(rssi)=0.75

.control
set num_threads=1
save v(outp) v(outn) v(rssi) i(vsupply)
tran 10n 40u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata loop_wave.txt vout vc_wave
meas tran offset avg vout from=38u to=40u
meas tran idd avg i(vsupply) from=38u to=40u
meas tran ripple pp v(rssi) from=38u to=40u
meas tran vc avg v(rssi) from=38u to=40u
let idd_ma = -idd*1000
let offset_mv = offset*1000
let ripple_mv = ripple*1000
let gain_mod = ripple*42
echo "idd_ma = $&idd_ma"
echo "offset_mv = $&offset_mv"
echo "vc_ripple_mv = $&ripple_mv"
echo "gain_mod_db = $&gain_mod"
echo "vc_v = $&vc"
.endc
.end
