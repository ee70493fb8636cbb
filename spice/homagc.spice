* HOMAGC top level
.subckt homagc vdd vss inp inn vcm outp outn rssi trim0 trim1 trim2 trim3 trim_load clk rst_n

* bias, VGA and detector
xbias vdd vss vbg vcm vpiv nb pb np bias
xvga vdd vss inp inn vcm rssi vpiv nb pb np outp outn vga
xdet vdd vss outp outn spp spn nb pb dp dn det

* set-point and trim
xsetpoint vdd vss vbg nb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 spp spn setpoint
xtrim vdd vss clk rst_n trim_load trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim_logic

* loop integrator
xinteg vdd vss dp dn rssi nb pb integ

* wire estimates, long nets across the macro
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_rssi rssi vss 30f
cw_spp spp vss 15f
cw_spn spn vss 15f
cw_vbg vbg vss 20f
cw_nb nb vss 30f
cw_pb pb vss 30f
cw_np np vss 30f
.ends
