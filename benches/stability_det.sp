stability of the loop integrator op-amp
* The integrator's op-amp loop has no break point outside the cell, so its loop gain T is
* taken from the closed-loop response H against the same network around an ideal amplifier:
* H = Href*T/(1+T), so T = H/(Href-H). The detector has no common-mode loop.

.param vdd=1.8
vdd vdd 0 {vdd}

* bias stand-in
XMB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
IB pb 0 10u
XMN nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN vdd nb 10u

* test input on dn, 1 GH coil gives the integrator DC feedback through dp only
VDN dn 0 dc 1.0 ac 1
LDC vc dp 1e9
CDP dp 0 1
XI vdd 0 dp dn vc nb pb integ
CL vc 0 1p

* reference: same passive network around an ideal amplifier
LDCR vcr dpr 1e9
CDPR dpr 0 1
XRIP dpr nmr 0 sky130_fd_pr__res_high_po_0p35 L=517
XCIP nmr zmr sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XRZP zmr vcr 0 sky130_fd_pr__res_high_po_0p35 L=1097
XRIN dn npr 0 sky130_fd_pr__res_high_po_0p35 L=517
XCIN npr zpr sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XRZN zpr 0 0 sky130_fd_pr__res_high_po_0p35 L=1097
EREF vcr 0 npr nmr 1e7

.control
set num_threads=1
op
print v(vc)
ac dec 40 10 1g
let h = v(vc)
let href = v(vcr)
let t = h/(href-h)
let tdb = db(t)
meas ac fc when tdb=0 fall=1
let ph = 180 + 180/pi*cph(t)
meas ac pm find ph at=fc
echo "integ_pm_deg = $&pm"
echo "pm_deg = $&pm"
.endc
.end
