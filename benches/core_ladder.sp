Ladder attenuation of the drawn vga_core, input to each tap at 2 MHz

V1 vdd 0 {vdd}

* driver at the ladder's common mode, 100 ohm per side
Vcm vcm 0 1.0
Vdp srcp vcm dc 0 ac 0.5
Vdn srcn vcm dc 0 ac -0.5
Rsp srcp inp 100
Rsn srcn inn 100

* tail sinks and cascode sources
I0 i0 0 6u
I1 i1 0 6u
I2 i2 0 6u
I3 i3 0 6u
I4 i4 0 6u
I5 i5 0 6u
Ecas cas 0 vol='v(vdd)-0.7'
Vsp cas sp 0
Vsn cas sn 0

Xcore inp inn vcm i0 i1 i2 i3 i4 i5 sp sn 0 vga_core

.control
set num_threads=1
ac lin 1 2e6 2e6
let vin = v(inp)-v(inn)
let a1 = db(vin) - db(v(xcore.tp1)-v(xcore.tn1))
let a2 = db(vin) - db(v(xcore.tp2)-v(xcore.tn2))
let a3 = db(vin) - db(v(xcore.tp3)-v(xcore.tn3))
let a4 = db(vin) - db(v(xcore.tp4)-v(xcore.tn4))
let a5 = db(vin) - db(v(xcore.tp5)-v(xcore.tn5))
let cm5 = db(v(xcore.tp5)+v(xcore.tn5)) - db(vin)
echo "tap1_db = $&a1"
echo "tap2_db = $&a2"
echo "tap3_db = $&a3"
echo "tap4_db = $&a4"
echo "attenuation_db = $&a5"
echo "tap5_common_db = $&cm5"
.endc
.end
