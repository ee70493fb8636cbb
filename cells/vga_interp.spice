* Five cascaded steering pairs and threshold strings
.subckt vga_interp vdd vss vcp vcn nb np i0 i1 i2 i3 i4 i5

* pmos reference from nb
XMPR pr nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA unit
XMPRD pr pr vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit diode

* vcp string, Ib Rb per half step, gates one step above the pivot for tail headroom
XMSP pt3 pr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 5 uA
XRP0 pt3 pt2 vss sky130_fd_pr__res_high_po_0p35 L=19
XRP1 pt2 pt1 vss sky130_fd_pr__res_high_po_0p35 L=19
XRP2 pt1 vcp vss sky130_fd_pr__res_high_po_0p35 L=19
XRP3 vcp pm1 vss sky130_fd_pr__res_high_po_0p35 L=19
XMSPB pm1 nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib 5 uA

* vcn string
XMSN nt3 pr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 5 uA
XRN0 nt3 nt2 vss sky130_fd_pr__res_high_po_0p35 L=19
XRN1 nt2 nt1 vss sky130_fd_pr__res_high_po_0p35 L=19
XRN2 nt1 n0 vss sky130_fd_pr__res_high_po_0p35 L=19
XRN3 n0 vcn vss sky130_fd_pr__res_high_po_0p35 L=9.5 $ window centre offset
XRN4 vcn nm1 vss sky130_fd_pr__res_high_po_0p35 L=9.5
XMSNB nm1 nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib 5 uA

* stage 1 tail
XMT1 c1 nb vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ Ie 12 uA

* stage 1, degenerated steering pair
XRA1 c1 sa1 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XRB1 c1 sb1 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XMA1 i0 pm1 sa1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB1 r1 nt3 sb1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD1a r1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD1b r1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD1c r1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD1d r1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPO1 f1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND1 f1 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO1a c2 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO1b c2 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO1c c2 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO1d c2 f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units

* stage 2, degenerated steering pair
XRA2 c2 sa2 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XRB2 c2 sb2 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XMA2 i1 vcp sa2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB2 r2 nt2 sb2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD2a r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD2b r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD2c r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD2d r2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPO2 f2 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND2 f2 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO2a c3 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO2b c3 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO2c c3 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO2d c3 f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units

* stage 3, degenerated steering pair
XRA3 c3 sa3 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XRB3 c3 sb3 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XMA3 i2 pt1 sa3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB3 r3 nt1 sb3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD3a r3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD3b r3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD3c r3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD3d r3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPO3 f3 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND3 f3 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO3a c4 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO3b c4 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO3c c4 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO3d c4 f3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units

* stage 4, degenerated steering pair
XRA4 c4 sa4 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XRB4 c4 sb4 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XMA4 i3 pt2 sa4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB4 r4 n0 sb4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMPD4a r4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD4b r4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD4c r4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPD4d r4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ residual diode, four units
XMPO4 f4 r4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter copy
XMND4 f4 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter diode
XMNO4a c5 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO4b c5 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO4c c5 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units
XMNO4d c5 f4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next tail, four units

* stage 5, degenerated steering pair
XRA5 c5 sa5 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XRB5 c5 sb5 vss sky130_fd_pr__res_high_po_0p35 L=2.5
XMA5 i4 pt3 sa5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
XMB5 i5 nm1 sb5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ weak inversion
.ends vga_interp
