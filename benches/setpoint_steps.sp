Set-point steps of the drawn set-point cell at each trim code
* The bias cell drives vbg and nb as in the macro.
.include $ROOT/build/xschem/bias.spice

V1 vdd 0 {vdd}
Xbias vdd 0 vbg vcm vpiv nb pb np bias

* select lines as test equipment, each a unit source scaled to the supply
Vu0 u0 0 0
Vu1 u1 0 0
Vu2 u2 0 0
Vu3 u3 0 0
Vu4 u4 0 0
Vu5 u5 0 0
Vu6 u6 0 0
Vu7 u7 0 0
Vu8 u8 0 0
Vu9 u9 0 0
Vu10 u10 0 0
Vu11 u11 0 0
Vu12 u12 0 0
Vu13 u13 0 0
Vu14 u14 0 0
Vu15 u15 0 0
Esel0 sel0 0 vol='v(vdd)*v(u0)'
Esel1 sel1 0 vol='v(vdd)*v(u1)'
Esel2 sel2 0 vol='v(vdd)*v(u2)'
Esel3 sel3 0 vol='v(vdd)*v(u3)'
Esel4 sel4 0 vol='v(vdd)*v(u4)'
Esel5 sel5 0 vol='v(vdd)*v(u5)'
Esel6 sel6 0 vol='v(vdd)*v(u6)'
Esel7 sel7 0 vol='v(vdd)*v(u7)'
Esel8 sel8 0 vol='v(vdd)*v(u8)'
Esel9 sel9 0 vol='v(vdd)*v(u9)'
Esel10 sel10 0 vol='v(vdd)*v(u10)'
Esel11 sel11 0 vol='v(vdd)*v(u11)'
Esel12 sel12 0 vol='v(vdd)*v(u12)'
Esel13 sel13 0 vol='v(vdd)*v(u13)'
Esel14 sel14 0 vol='v(vdd)*v(u14)'
Esel15 sel15 0 vol='v(vdd)*v(u15)'

Xsetpoint vdd 0 vbg nb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 spp spn setpoint

* detector's replica input: four 124 um segments from each side to vb
* vb has no other DC path in the detector, so the load is these eight segments across spp and spn.
XRA1 spp ra1 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRA2 ra1 ra2 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRA3 ra2 ra3 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRA4 ra3 vb 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRB1 spn rb1 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRB2 rb1 rb2 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRB3 rb2 rb3 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1
XRB4 rb3 vb 0 sky130_fd_pr__res_high_po_0p35 L=124 mult=1 m=1

.control
set num_threads=1
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vu$code dc = 1
  op
  let setpoint = (v(spp) - v(spn)) * 1000
  echo "setpoint_mv = $&setpoint"
  if $code > 0
    let step = 20 * log10(setpoint / $previous)
    echo "step_db = $&step"
  end
  if $code = 8
    echo "code8_mv = $&setpoint"
  end
  set previous = "$&setpoint"
  alter vu$code dc = 0
end
.endc
.end
