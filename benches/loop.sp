HOMAGC whole loop, 30 mVpp at 2 MHz, trim code 8
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice

* supply and macro
vdd vdd 0 {vdd}
xdut vdd 0 inp inn vcm outp outn rssi trim0 trim1 trim2 trim3 trim_load clk rst_n homagc

* ADC load
cload_p outp 0 1p
cload_n outn 0 1p
crssi rssi 0 1p

* driver following vcm, 100 ohm per side
ecm drive_cm 0 vcm 0 1
vsig_p drive_p drive_cm sin(0 7.5m 2meg)
vsig_n drive_n drive_cm sin(0 -7.5m 2meg)
rsrc_p drive_p inp 100
rsrc_n drive_n inn 100

* digital pins through 1 kohm, 2 ns edges; rst_n released at 1 us, trim_load low, so code 8 holds
vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_drive rst_n 1k
vclk clk_drive 0 pulse(0 {vdd} 0.5u 2n 2n 0.5u 1u)
rclk clk_drive clk 1k
vload load_drive 0 0
rload load_drive trim_load 1k
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* start near the settled control voltage
.ic v(rssi)=0.75

.control
set num_threads=1
save v(outp) v(outn) v(rssi) i(vdd)
tran 5n 40u
let vout = v(outp)-v(outn)
let vc_wave = v(rssi)
wrdata loop_wave.txt vout vc_wave
meas tran vpp pp vout from=38u to=40u
meas tran offset avg vout from=38u to=40u
meas tran idd avg i(vdd) from=38u to=40u
meas tran ripple pp v(rssi) from=38u to=40u
meas tran vc avg v(rssi) from=38u to=40u
let out_error = 20*log10(vpp/0.25)
let idd_ma = -idd*1000
let offset_mv = offset*1000
let ripple_mv = ripple*1000
let gain_mod = ripple*42
echo "out_error_db = $&out_error"
echo "idd_ma = $&idd_ma"
echo "offset_mv = $&offset_mv"
echo "vc_ripple_mv = $&ripple_mv"
echo "gain_mod_db = $&gain_mod"
echo "vc_v = $&vc"
.endc
.end
