* Five cascaded steering pairs and threshold strings
.subckt vga_interp vdd vss vcp vcn nb i0 i1 i2 i3 i4 i5

* pmos reference from nb
XMPR pr nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit
XMPRD pr pr vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit diode

* vcp string, Ib Rb per half step, gates one step above the pivot for tail headroom
XMSP pt3 pr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 5 uA
XRP0 pt3 pt2 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRP1 pt2 pt1 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRP2 pt1 vcp vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRP3 vcp pm1 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XMSPB pm1 nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib 5 uA

* vcn string
XMSN nt3 pr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 5 uA
XRN0 nt3 nt2 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRN1 nt2 nt1 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRN2 nt1 vcn vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRN3 vcn nm1 vss sky130_fd_pr__res_high_po_0p35 L=18.3
XMSNB nm1 nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib 5 uA

* stage 1 tail
XMT1 c1 nb vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ Ie 12 uA

* stage 1, degenerated steering pair
XRA1 c1 sa1 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XRB1 c1 sb1 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XMA1 i0 pm1 sa1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB1 r1 nt3 sb1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD1 r1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ residual diode
XMPO1 f1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND1 f1 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO1 c2 f1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ next tail, times four

* stage 2, degenerated steering pair
XRA2 c2 sa2 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XRB2 c2 sb2 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XMA2 i1 vcp sa2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB2 r2 nt2 sb2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD2 r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ residual diode
XMPO2 f2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND2 f2 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO2 c3 f2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ next tail, times four

* stage 3, degenerated steering pair
XRA3 c3 sa3 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XRB3 c3 sb3 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XMA3 i2 pt1 sa3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB3 r3 nt1 sb3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD3 r3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ residual diode
XMPO3 f3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND3 f3 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO3 c4 f3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ next tail, times four

* stage 4, degenerated steering pair
XRA4 c4 sa4 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XRB4 c4 sb4 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XMA4 i3 pt2 sa4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB4 r4 vcn sb4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD4 r4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ residual diode
XMPO4 f4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND4 f4 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO4 c5 f4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ next tail, times four

* stage 5, degenerated steering pair
XRA5 c5 sa5 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XRB5 c5 sb5 vss sky130_fd_pr__res_high_po_0p35 L=3.7
XMA5 i4 pt3 sa5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB5 i5 nm1 sb5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
.ends vga_interp
