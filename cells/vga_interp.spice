* Five cascaded weak-inversion steering pairs on a PTAT replica, mirrored up into the tap tails
.subckt vga_interp vdd vss vcp vcn nb np i0 i1 i2 i3 i4 i5

* threshold strings, vcp side in uneven steps
* The end steps are wider than the middle ones, since the end taps saturate and tap 5 is tapered.
XRG0 vcp g5 vss sky130_fd_pr__res_high_po_0p35 L=9.8 $ 0.29 unit
XRG1 g5 g4 vss sky130_fd_pr__res_high_po_0p35 L=52.1 $ 1.46 unit
XRG2 g4 g3 vss sky130_fd_pr__res_high_po_0p35 L=24.7 $ 0.70 unit
XRG3 g3 g2 vss sky130_fd_pr__res_high_po_0p35 L=41.8 $ 1.17 unit
XRG4 g2 g1 vss sky130_fd_pr__res_high_po_0p35 L=24.7 $ 0.70 unit
XRH1 vcn h2 vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRH2 h2 h3 vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRH3 h3 h4 vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRH4 h4 h5 vss sky130_fd_pr__res_high_po_0p35 L=35.5

* string sinks, four units in series, a quarter of the PTAT unit
XSG1 g1 np sg1 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 2.5 uA PTAT
XSG2 sg1 np sg2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG3 sg2 np sg3 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSG4 sg3 np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH1 h5 np sh1 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ib 2.5 uA PTAT
XSH2 sh1 np sh2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH3 sh2 np sh3 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH4 sh3 np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica tail, five units in series, a fifth of the PTAT unit
XST1 s1 np st1 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica 2 uA PTAT
XST2 st1 np st2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST3 st2 np st3 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST4 st3 np st4 vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST5 st4 np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1
XA1 p0 g1 s1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XB1 r1 vcn s1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XRD1 r1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual diode, lvt for headroom at 1.62 V
XRC1 e1 r1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual copy
XED1 e1 e1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual sink diode
XEC1 s2 e1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ next tail

* stage 2
XA2 p1 g2 s2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XB2 r2 h2 s2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XRD2 r2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual diode, lvt for headroom at 1.62 V
XRC2 e2 r2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual copy
XED2 e2 e2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual sink diode
XEC2 s3 e2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ next tail

* stage 3
XA3 p2 g3 s3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XB3 r3 h3 s3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XRD3 r3 r3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual diode, lvt for headroom at 1.62 V
XRC3 e3 r3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual copy
XED3 e3 e3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual sink diode
XEC3 s4 e3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ next tail

* stage 4
XA4 p3 g4 s4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XB4 r4 h4 s4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XRD4 r4 r4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual diode, lvt for headroom at 1.62 V
XRC4 e4 r4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual copy
XED4 e4 e4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ residual sink diode
XEC4 s5 e4 vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ next tail

* stage 5
XA5 p4 g5 s5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion
XB5 p5 h5 s5 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=25.2 ps=25.2 $ weak inversion

* tap 0 tail, thirteen times the replica
XPD0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC0 d0 p0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND0 d0 d0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT0 i0 d0 vss vss sky130_fd_pr__nfet_01v8 W=52 L=2 nf=13 ad=7.54 as=8.12 pd=63.16 ps=67.48 $ thirteen units, lifts the top against tap 0's saturation

* tap 1 tail, twelve times the replica
XPD1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC1 d1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT1 i1 d1 vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=6.96 as=7.54 pd=58.32 ps=62.64 $ tail, compliance 0.25 V at ss

* tap 2 tail, twelve times the replica
XPD2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC2 d2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT2 i2 d2 vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=6.96 as=7.54 pd=58.32 ps=62.64 $ tail, compliance 0.25 V at ss

* tap 3 tail, twelve times the replica
XPD3 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC3 d3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT3 i3 d3 vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=6.96 as=7.54 pd=58.32 ps=62.64 $ tail, compliance 0.25 V at ss

* tap 4 tail, twelve times the replica
XPD4 p4 p4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC4 d4 p4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT4 i4 d4 vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=6.96 as=7.54 pd=58.32 ps=62.64 $ tail, compliance 0.25 V at ss

* tap 5 tail, nine times the replica
XPD5 p5 p5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap diode, lvt for headroom at 1.62 V
XPC5 d5 p5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap copy
XND5 d5 d5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap sink diode
XNT5 i5 d5 vss vss sky130_fd_pr__nfet_01v8 W=36 L=2 nf=9 ad=5.22 as=5.8 pd=44.04 ps=48.62 $ nine units, stretches the low end
* leakage replica for the tap mirrors
* An lvt copy leaks about 1.3 nA at ff 85 C with its gate at vdd, and twelve times that in a tap
* that should be off lifted the bottom of the law by 1 dB. Each sink diode gives the replica's leak back.
XLK lk vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off copy
XLD lk lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak diode
XLB0 d0 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
XLB1 d1 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
XLB2 d2 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
XLB3 d3 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
XLB4 d4 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
XLB5 d5 lk vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leak return
.ends vga_interp
