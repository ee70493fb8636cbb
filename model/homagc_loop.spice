* HOMAGC loop model: the three Verilog-A blocks closed through vc
* The .model cards vga, det and integ hold the parameters fitted at one corner.

.subckt homagc_loop ain aout rssi
nvga ain rssi aout vga
ndet aout e det
ninteg e rssi integ
.ends homagc_loop
