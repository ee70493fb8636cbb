* Loop integrator: differential RC integrator on a folded-cascode two-stage op-amp

.subckt integ vdd vss dp dn vc nb pb

* inverting side: dp to summing node, Cint and Rcomp to vc
* Rint and the detector's own 250 kohm in series, times Cint, make 0.32 us. With the detector's 25 mV per
* unit of relative amplitude and 42 dB/V that puts the loop's unity gain at 50 kHz at ss_cold.
* Rcomp*Cint is 0.46 us, the detector's first pole under this load. Both are 128.6 kohm segments.
XRIP1 dp ri1 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rint 386 kohm
XRIP2 ri1 ri2 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rint 386 kohm
XRIP3 ri2 nm vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rint 386 kohm
XCIP nm zm sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ Cint 0.51 pF
XRZP1 zm rz1 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP3 rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP4 rz3 rz4 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP5 rz4 rz5 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP6 rz5 rz6 vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XRZP7 rz6 vc vss sky130_fd_pr__res_high_po_0p35 L=132 $ Rcomp 900 kohm
XCFP zm vc sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 $ 0.25 pF lead for the input pair's 0.6 pF, a pole at 0.7 MHz with Rcomp

* non-inverting side: same network to vss
XRIN1 dn si1 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rint
XRIN2 si1 si2 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rint
XRIN3 si2 np vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rint
XCIN np zp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ copy of Cint
XRZN1 zp sz1 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN2 sz1 sz2 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN3 sz2 sz3 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN4 sz3 sz4 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN5 sz4 sz5 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN6 sz5 sz6 vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XRZN7 sz6 vss vss sky130_fd_pr__res_high_po_0p35 L=132 $ copy of Rcomp
XCFN zp vss sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 $ copy of the lead

* bias: a low-density PMOS diode, so the output source saturates at 0.2 V
XMB3 pg nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit 2.5 uA
XMB4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ moderate inversion diode

* fold source bias, degenerated like the fold sources
XMB5 pf nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit 2.5 uA
XMB6 pf pf sf vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ half a fold source
XRF1 vdd rf1 vss sky130_fd_pr__res_high_po_1p41 L=62 $ 60 kohm, twice a fold resistor
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po_1p41 L=62 $ 60 kohm, twice a fold resistor
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po_1p41 L=62 $ 60 kohm, twice a fold resistor
XRF4 rf3 sf vss sky130_fd_pr__res_high_po_1p41 L=62 $ 60 kohm, twice a fold resistor

* cascode bias
* The fold nodes sit one I*R below vdd, a bias current over poly, so their headroom holds at 1.62 V.
XRB vdd sb vss sky130_fd_pr__res_high_po_0p35 L=135 $ 0.33 V at 2.5 uA, degeneration plus 0.18 V
XMB1 vpc vpc sb vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ replica of the cascodes
XMB2 vpc nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit 2.5 uA

* input pair
* NMOS with its drains on the fold nodes near vdd, so the detector's 1.2 to 1.45 V output common mode
* leaves it saturated at every corner. Its offset sits straight on the detector's small output.
XM1 fb np tail vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.32 $ area for 0.3 mV of VT sigma
XM2 fa nm tail vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.32 $ area for 0.3 mV of VT sigma
XM5 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit 5 uA

* fold sources and PMOS cascodes
* Degeneration cuts the fold sources' gm to a quarter, and with it their offset at the input.
XM3 fa pf sa vdd sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ twice the diode, 5 uA
XM4 fb pf sb4 vdd sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ twice the diode, 5 uA
XRSA1 vdd rsa vss sky130_fd_pr__res_high_po_1p41 L=62 $ 30 kohm, 0.15 V in two
XRSA2 rsa sa vss sky130_fd_pr__res_high_po_1p41 L=62 $ 30 kohm, 0.15 V in two
XRSB1 vdd rsb vss sky130_fd_pr__res_high_po_1p41 L=62 $ copy of XRSA1
XRSB2 rsb sb4 vss sky130_fd_pr__res_high_po_1p41 L=62 $ copy of XRSA2
XM6 x vpc fa vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the bias replica
XM7 o1 vpc fb vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the bias replica

* self-biased cascode mirror
* Degenerated for the same reason as the fold sources, which leaves their gate area small.
XRM x y vss sky130_fd_pr__res_high_po_0p35 L=95 $ 0.28 V at 3 uA, bottom devices saturated
XM8 y x za vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XM9 o1 x zb vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XM10 za y ra vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small gate area keeps the mirror pole high
XM11 zb y rb vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ small gate area keeps the mirror pole high
XRMA1 ra rma1 vss sky130_fd_pr__res_high_po_1p41 L=84 $ 60 kohm, 0.15 V in three
XRMA2 rma1 rma2 vss sky130_fd_pr__res_high_po_1p41 L=84 $ 60 kohm, 0.15 V in three
XRMA3 rma2 vss vss sky130_fd_pr__res_high_po_1p41 L=84 $ 60 kohm, 0.15 V in three
XRMB1 rb rmb1 vss sky130_fd_pr__res_high_po_1p41 L=84 $ copy of XRMA1
XRMB2 rmb1 rmb2 vss sky130_fd_pr__res_high_po_1p41 L=84 $ copy of XRMA2
XRMB3 rmb2 vss vss sky130_fd_pr__res_high_po_1p41 L=84 $ copy of XRMA3

* second stage, NMOS driver at the mirror's own gate level
XM12 vc o1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ vgs near the mirror diode at 15 uA
XM13 vc pg vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=2 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.1 $ six diodes 15 uA, swings to 1.4 V

* Miller compensation with nulling resistor
XCC cz vc sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 $ 0.6 pF Miller
XRZ o1 cz vss sky130_fd_pr__res_high_po_0p35 L=9 $ 10 kohm nulls RHP zero

.ends integ
