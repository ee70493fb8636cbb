* Loop integrator: differential RC integrator on a two-stage op-amp
* vc falls when dp-dn is positive. The zero Rcomp*Cint (0.53 us) cancels the detector pole.

.subckt integ vdd vss dp dn vc nb pb

* inverting side: dp to summing node, Cint and Rcomp to vc
XRIP dp nm vss sky130_fd_pr__res_high_po_0p35 L=517 $ Rint 500 kohm
XCIP nm zm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ Cint 0.5 pF
XRZP zm vc vss sky130_fd_pr__res_high_po_0p35 L=1097 $ Rcomp 1.06 Mohm

* non-inverting side: same network to vss
XRIN dn np vss sky130_fd_pr__res_high_po_0p35 L=517 $ copy of Rint
XCIN np zp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ copy of Cint
XRZN zp vss vss sky130_fd_pr__res_high_po_0p35 L=1097 $ copy of Rcomp

* first stage: NMOS pair, input common mode near 1 V
XM1 o1 np tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output side
XM2 d2 nm tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode side
XM3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XM4 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XM5 tail nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail 10 uA

* second stage: 20 uA, swings 0.2 to 1.4 V
XM6 vc o1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=19.16 ps=23.48 $ four times mirror, no offset
XM7 vc nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ two units 20 uA

* Miller compensation with nulling resistor
XCC cz vc sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF Miller
XRZ o1 cz vss sky130_fd_pr__res_high_po_0p35 L=9 $ 10 kohm nulls RHP zero

.ends integ
