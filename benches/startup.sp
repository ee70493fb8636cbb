HOMAGC bias start-up inside the macro, fast and slow supply ramps
.include $ROOT/spice/vga.spice
.include $ROOT/spice/homagc.spice
.include $ROOT/benches/fixture.spice

* no input, so the record is cheap; the bias sees the same loads either way
vamp amp 0 pwl(0 0 1 0)

* PTAT unit, read as the current of one more unit sink on np, drain at the supply
vsense vdd sense 0
xsense sense xdut.np 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT resistor's own poly at the corner, for the law that np must follow
vpoly poly 0 54m
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 L=9.67

.control
set num_threads=1
save v(vdd) v(xdut.vbg) i(vsense) v(poly) i(vpoly)

* supply from 0 V at 1 us to the corner's value, reset released 1 us after the ramp
* startup.py finds the ramp's end in the record.
let supply_v = @vsupply[dc]
let ramp_low = -supply_v

* fast ramp, 1 us
alter @vramp[pwl] = [ 0 $&ramp_low 1e-6 $&ramp_low 2e-6 0 ]
alter @vrst[pwl] = [ 0 0 3e-6 0 3.002e-6 1 ]
tran 10n 18u
wrdata startup_fast.txt v(vdd) v(xdut.vbg) i(vsense) v(poly) i(vpoly)

* slow ramp, 20 us
alter @vramp[pwl] = [ 0 $&ramp_low 1e-6 $&ramp_low 21e-6 0 ]
alter @vrst[pwl] = [ 0 0 22e-6 0 22.002e-6 1 ]
tran 10n 37u
wrdata startup_slow.txt v(vdd) v(xdut.vbg) i(vsense) v(poly) i(vpoly)
.endc
.end
