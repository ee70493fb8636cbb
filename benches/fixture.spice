* Whole-macro fixture: supply, macro, ADC load, input driver and digital pins

vsupply supply 0 {vdd}

* series source for supply ramps, zero unless a deck alters it
vramp vdd supply pwl(0 0 1 0)
xdut vdd 0 inp inn vcm outp outn rssi trim0 trim1 trim2 trim3 trim_load clk rst_n homagc

* ADC and RSSI loads
cload_p outp 0 1p
cload_n outn 0 1p
crssi rssi 0 1p

* driver at vcm plus cm_offset, 100 ohm per side, beat at fbeat
* The including deck sets the level with its source vamp: v(amp) in volts is the differential Vpp.
.param fbeat=2e6 cm_offset=0
ecm follow 0 vcm 0 1
vcm_offset drive_cm follow {cm_offset}
bsig_p drive_p drive_cm v = 0.25*v(amp)*sin(2*pi*{fbeat}*time)
bsig_n drive_n drive_cm v = -0.25*v(amp)*sin(2*pi*{fbeat}*time)
rsrc_p drive_p inp 100
rsrc_n drive_n inn 100

* digital pins: unit waveforms scaled to the supply, 1 kohm source, 2 ns edges
* rst_n is released at 1 us and clk rises at 0.5 us and every 1 us after; trim_load stays low
* unless a deck alters vload.
vrst rst_u 0 pwl(0 0 1u 0 1.002u 1)
vclk clk_u 0 pulse(0 1 0.5u 2n 2n 0.5u 1u)
vload load_u 0 pwl(0 0 1 0)
vtrim0 trim0_u 0 0
vtrim1 trim1_u 0 0
vtrim2 trim2_u 0 0
vtrim3 trim3_u 0 0
erst rst_d 0 vol='v(rst_u)*v(vdd)'
eclk clk_d 0 vol='v(clk_u)*v(vdd)'
eload load_d 0 vol='v(load_u)*v(vdd)'
etrim0 trim0_d 0 vol='v(trim0_u)*v(vdd)'
etrim1 trim1_d 0 vol='v(trim1_u)*v(vdd)'
etrim2 trim2_d 0 vol='v(trim2_u)*v(vdd)'
etrim3 trim3_d 0 vol='v(trim3_u)*v(vdd)'
rrst rst_d rst_n 1k
rclk clk_d clk 1k
rload load_d trim_load 1k
rtrim0 trim0_d trim0 1k
rtrim1 trim1_d trim1 1k
rtrim2 trim2_d trim2 1k
rtrim3 trim3_d trim3 1k
