v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Five cascaded weak-inversion steering pairs on a PTAT replica, mirrored up into the tap tails} -400 -460 0 0 0.6 0.6 {}
T {The current copies run in strong inversion, 0.25 V or more of overdrive at ss, -40 C at each copy's peak current,
so a VT step moves a tail by 2 dVT/Vov and not by dVT/(n UT). The tails' overdrive rises to about 0.45 V at ff, 85 C,
which leaves them only about 30 mV above VDSAT under the tap pairs there, so their overdrive must not rise.} -400 -700 0 0 0.3 0.3 {layer=4}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=vcp}
C {iopin.sym} -360 120 0 0 {name=p4 lab=vcn}
C {iopin.sym} -360 160 0 0 {name=p5 lab=nb}
C {iopin.sym} -360 200 0 0 {name=p6 lab=np}
C {iopin.sym} -360 240 0 0 {name=p7 lab=i0}
C {iopin.sym} -360 280 0 0 {name=p8 lab=i1}
C {iopin.sym} -360 320 0 0 {name=p9 lab=i2}
C {iopin.sym} -360 360 0 0 {name=p10 lab=i3}
C {iopin.sym} -360 400 0 0 {name=p11 lab=i4}
C {iopin.sym} -360 440 0 0 {name=p12 lab=i5}
T {threshold strings, vcp side in uneven steps} -60 0 0 0 0.5 0.5 {}
T {The end steps are wider than the middle ones, since the end taps saturate and tap 5 is tapered.} -60 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 142 0 0 {name=RG0 L=9.8 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 172 60 192 {lab=vcp}
C {lab_pin.sym} 60 192 0 1 {name=l1 lab=vcp}
N 60 112 60 92 {lab=g5}
C {lab_pin.sym} 60 92 0 1 {name=l2 lab=g5}
N 40 142 20 142 {lab=vss}
C {lab_pin.sym} 20 142 0 0 {name=l3 lab=vss}
T {0.29 unit} 0 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 142 0 0 {name=RG1 L=52.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 172 500 192 {lab=g5}
C {lab_pin.sym} 500 192 0 1 {name=l4 lab=g5}
N 500 112 500 92 {lab=g4}
C {lab_pin.sym} 500 92 0 1 {name=l5 lab=g4}
N 480 142 460 142 {lab=vss}
C {lab_pin.sym} 460 142 0 0 {name=l6 lab=vss}
T {1.46 unit} 440 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 142 0 0 {name=RG2 L=24.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 172 940 192 {lab=g4}
C {lab_pin.sym} 940 192 0 1 {name=l7 lab=g4}
N 940 112 940 92 {lab=g3}
C {lab_pin.sym} 940 92 0 1 {name=l8 lab=g3}
N 920 142 900 142 {lab=vss}
C {lab_pin.sym} 900 142 0 0 {name=l9 lab=vss}
T {0.70 unit} 880 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 142 0 0 {name=RG3 L=41.8 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 172 1380 192 {lab=g3}
C {lab_pin.sym} 1380 192 0 1 {name=l10 lab=g3}
N 1380 112 1380 92 {lab=g2}
C {lab_pin.sym} 1380 92 0 1 {name=l11 lab=g2}
N 1360 142 1340 142 {lab=vss}
C {lab_pin.sym} 1340 142 0 0 {name=l12 lab=vss}
T {1.17 unit} 1320 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 342 0 0 {name=RG4 L=24.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 372 60 392 {lab=g2}
C {lab_pin.sym} 60 392 0 1 {name=l13 lab=g2}
N 60 312 60 292 {lab=g1}
C {lab_pin.sym} 60 292 0 1 {name=l14 lab=g1}
N 40 342 20 342 {lab=vss}
C {lab_pin.sym} 20 342 0 0 {name=l15 lab=vss}
T {0.70 unit} 0 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 342 0 0 {name=RH1 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 372 500 392 {lab=vcn}
C {lab_pin.sym} 500 392 0 1 {name=l16 lab=vcn}
N 500 312 500 292 {lab=h2}
C {lab_pin.sym} 500 292 0 1 {name=l17 lab=h2}
N 480 342 460 342 {lab=vss}
C {lab_pin.sym} 460 342 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 342 0 0 {name=RH2 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 372 940 392 {lab=h2}
C {lab_pin.sym} 940 392 0 1 {name=l19 lab=h2}
N 940 312 940 292 {lab=h3}
C {lab_pin.sym} 940 292 0 1 {name=l20 lab=h3}
N 920 342 900 342 {lab=vss}
C {lab_pin.sym} 900 342 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 342 0 0 {name=RH3 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 372 1380 392 {lab=h3}
C {lab_pin.sym} 1380 392 0 1 {name=l22 lab=h3}
N 1380 312 1380 292 {lab=h4}
C {lab_pin.sym} 1380 292 0 1 {name=l23 lab=h4}
N 1360 342 1340 342 {lab=vss}
C {lab_pin.sym} 1340 342 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 542 0 0 {name=RH4 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 572 60 592 {lab=h4}
C {lab_pin.sym} 60 592 0 1 {name=l25 lab=h4}
N 60 512 60 492 {lab=h5}
C {lab_pin.sym} 60 492 0 1 {name=l26 lab=h5}
N 40 542 20 542 {lab=vss}
C {lab_pin.sym} 20 542 0 0 {name=l27 lab=vss}
T {string sinks, four units in series, a quarter of the PTAT unit} 1820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 120 0 0 {name=SG1 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 90 1960 70 {lab=g1}
C {lab_pin.sym} 1960 70 0 1 {name=l28 lab=g1}
N 1920 120 1900 120 {lab=np}
C {lab_pin.sym} 1900 120 0 0 {name=l29 lab=np}
N 1960 150 1960 170 {lab=sg1}
C {lab_pin.sym} 1960 170 0 1 {name=l30 lab=sg1}
N 1960 120 2060 120 {lab=vss}
C {lab_pin.sym} 2060 120 0 1 {name=l31 lab=vss}
T {Ib 2.5 uA PTAT} 1880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 120 0 0 {name=SG2 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 90 2400 70 {lab=sg1}
C {lab_pin.sym} 2400 70 0 1 {name=l32 lab=sg1}
N 2360 120 2340 120 {lab=np}
C {lab_pin.sym} 2340 120 0 0 {name=l33 lab=np}
N 2400 150 2400 170 {lab=sg2}
C {lab_pin.sym} 2400 170 0 1 {name=l34 lab=sg2}
N 2400 120 2500 120 {lab=vss}
C {lab_pin.sym} 2500 120 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 120 0 0 {name=SG3 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 90 2840 70 {lab=sg2}
C {lab_pin.sym} 2840 70 0 1 {name=l36 lab=sg2}
N 2800 120 2780 120 {lab=np}
C {lab_pin.sym} 2780 120 0 0 {name=l37 lab=np}
N 2840 150 2840 170 {lab=sg3}
C {lab_pin.sym} 2840 170 0 1 {name=l38 lab=sg3}
N 2840 120 2940 120 {lab=vss}
C {lab_pin.sym} 2940 120 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 120 0 0 {name=SG4 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 90 3280 70 {lab=sg3}
C {lab_pin.sym} 3280 70 0 1 {name=l40 lab=sg3}
N 3240 120 3220 120 {lab=np}
C {lab_pin.sym} 3220 120 0 0 {name=l41 lab=np}
N 3280 150 3280 170 {lab=vss}
C {lab_pin.sym} 3280 170 0 1 {name=l42 lab=vss}
N 3280 120 3380 120 {lab=vss}
C {lab_pin.sym} 3380 120 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 320 0 0 {name=SH1 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 290 1960 270 {lab=h5}
C {lab_pin.sym} 1960 270 0 1 {name=l44 lab=h5}
N 1920 320 1900 320 {lab=np}
C {lab_pin.sym} 1900 320 0 0 {name=l45 lab=np}
N 1960 350 1960 370 {lab=sh1}
C {lab_pin.sym} 1960 370 0 1 {name=l46 lab=sh1}
N 1960 320 2060 320 {lab=vss}
C {lab_pin.sym} 2060 320 0 1 {name=l47 lab=vss}
T {Ib 2.5 uA PTAT} 1880 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 320 0 0 {name=SH2 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 290 2400 270 {lab=sh1}
C {lab_pin.sym} 2400 270 0 1 {name=l48 lab=sh1}
N 2360 320 2340 320 {lab=np}
C {lab_pin.sym} 2340 320 0 0 {name=l49 lab=np}
N 2400 350 2400 370 {lab=sh2}
C {lab_pin.sym} 2400 370 0 1 {name=l50 lab=sh2}
N 2400 320 2500 320 {lab=vss}
C {lab_pin.sym} 2500 320 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2820 320 0 0 {name=SH3 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 290 2840 270 {lab=sh2}
C {lab_pin.sym} 2840 270 0 1 {name=l52 lab=sh2}
N 2800 320 2780 320 {lab=np}
C {lab_pin.sym} 2780 320 0 0 {name=l53 lab=np}
N 2840 350 2840 370 {lab=sh3}
C {lab_pin.sym} 2840 370 0 1 {name=l54 lab=sh3}
N 2840 320 2940 320 {lab=vss}
C {lab_pin.sym} 2940 320 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3260 320 0 0 {name=SH4 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 290 3280 270 {lab=sh3}
C {lab_pin.sym} 3280 270 0 1 {name=l56 lab=sh3}
N 3240 320 3220 320 {lab=np}
C {lab_pin.sym} 3220 320 0 0 {name=l57 lab=np}
N 3280 350 3280 370 {lab=vss}
C {lab_pin.sym} 3280 370 0 1 {name=l58 lab=vss}
N 3280 320 3380 320 {lab=vss}
C {lab_pin.sym} 3380 320 0 1 {name=l59 lab=vss}
T {replica tail, five 1.5-unit devices in series, 0.3 of the PTAT unit} 3700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 120 0 0 {name=ST1 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/3' nrs='0.14/3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 90 3840 70 {lab=s1}
C {lab_pin.sym} 3840 70 0 1 {name=l60 lab=s1}
N 3800 120 3780 120 {lab=np}
C {lab_pin.sym} 3780 120 0 0 {name=l61 lab=np}
N 3840 150 3840 170 {lab=st1}
C {lab_pin.sym} 3840 170 0 1 {name=l62 lab=st1}
N 3840 120 3940 120 {lab=vss}
C {lab_pin.sym} 3940 120 0 1 {name=l63 lab=vss}
T {replica 2.7 uA PTAT} 3760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 120 0 0 {name=ST2 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/3' nrs='0.14/3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 90 4280 70 {lab=st1}
C {lab_pin.sym} 4280 70 0 1 {name=l64 lab=st1}
N 4240 120 4220 120 {lab=np}
C {lab_pin.sym} 4220 120 0 0 {name=l65 lab=np}
N 4280 150 4280 170 {lab=st2}
C {lab_pin.sym} 4280 170 0 1 {name=l66 lab=st2}
N 4280 120 4380 120 {lab=vss}
C {lab_pin.sym} 4380 120 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 120 0 0 {name=ST3 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/3' nrs='0.14/3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 90 4720 70 {lab=st2}
C {lab_pin.sym} 4720 70 0 1 {name=l68 lab=st2}
N 4680 120 4660 120 {lab=np}
C {lab_pin.sym} 4660 120 0 0 {name=l69 lab=np}
N 4720 150 4720 170 {lab=st3}
C {lab_pin.sym} 4720 170 0 1 {name=l70 lab=st3}
N 4720 120 4820 120 {lab=vss}
C {lab_pin.sym} 4820 120 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5140 120 0 0 {name=ST4 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/3' nrs='0.14/3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 90 5160 70 {lab=st3}
C {lab_pin.sym} 5160 70 0 1 {name=l72 lab=st3}
N 5120 120 5100 120 {lab=np}
C {lab_pin.sym} 5100 120 0 0 {name=l73 lab=np}
N 5160 150 5160 170 {lab=st4}
C {lab_pin.sym} 5160 170 0 1 {name=l74 lab=st4}
N 5160 120 5260 120 {lab=vss}
C {lab_pin.sym} 5260 120 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3820 320 0 0 {name=ST5 W=3 L=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/3' nrs='0.14/3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 290 3840 270 {lab=st4}
C {lab_pin.sym} 3840 270 0 1 {name=l76 lab=st4}
N 3800 320 3780 320 {lab=np}
C {lab_pin.sym} 3780 320 0 0 {name=l77 lab=np}
N 3840 350 3840 370 {lab=vss}
C {lab_pin.sym} 3840 370 0 1 {name=l78 lab=vss}
N 3840 320 3940 320 {lab=vss}
C {lab_pin.sym} 3940 320 0 1 {name=l79 lab=vss}
T {stage 1} -60 782 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 902 0 0 {name=A1 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 872 80 852 {lab=p0}
C {lab_pin.sym} 80 852 0 1 {name=l80 lab=p0}
N 40 902 20 902 {lab=g1}
C {lab_pin.sym} 20 902 0 0 {name=l81 lab=g1}
N 80 932 80 952 {lab=s1}
C {lab_pin.sym} 80 952 0 1 {name=l82 lab=s1}
N 80 902 180 902 {lab=vss}
C {lab_pin.sym} 180 902 0 1 {name=l83 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 0 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 902 0 0 {name=B1 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 872 520 852 {lab=r1}
C {lab_pin.sym} 520 852 0 1 {name=l84 lab=r1}
N 480 902 460 902 {lab=vcn}
C {lab_pin.sym} 460 902 0 0 {name=l85 lab=vcn}
N 520 932 520 952 {lab=s1}
C {lab_pin.sym} 520 952 0 1 {name=l86 lab=s1}
N 520 902 620 902 {lab=vss}
C {lab_pin.sym} 620 902 0 1 {name=l87 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 440 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 902 0 0 {name=RD1 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 932 960 952 {lab=r1}
C {lab_pin.sym} 960 952 0 1 {name=l88 lab=r1}
N 920 902 900 902 {lab=r1}
C {lab_pin.sym} 900 902 0 0 {name=l89 lab=r1}
N 960 872 960 852 {lab=vdd}
C {lab_pin.sym} 960 852 0 1 {name=l90 lab=vdd}
N 960 902 1060 902 {lab=vdd}
C {lab_pin.sym} 1060 902 0 1 {name=l91 lab=vdd}
T {residual diode, Vov 0.27 V at ss} 880 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 902 0 0 {name=RC1 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 932 1400 952 {lab=e1}
C {lab_pin.sym} 1400 952 0 1 {name=l92 lab=e1}
N 1360 902 1340 902 {lab=r1}
C {lab_pin.sym} 1340 902 0 0 {name=l93 lab=r1}
N 1400 872 1400 852 {lab=vdd}
C {lab_pin.sym} 1400 852 0 1 {name=l94 lab=vdd}
N 1400 902 1500 902 {lab=vdd}
C {lab_pin.sym} 1500 902 0 1 {name=l95 lab=vdd}
T {residual copy, 0.9 % sigma} 1320 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 1102 0 0 {name=ED1 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 1072 80 1052 {lab=e1}
C {lab_pin.sym} 80 1052 0 1 {name=l96 lab=e1}
N 40 1102 20 1102 {lab=e1}
C {lab_pin.sym} 20 1102 0 0 {name=l97 lab=e1}
N 80 1132 80 1152 {lab=vss}
C {lab_pin.sym} 80 1152 0 1 {name=l98 lab=vss}
N 80 1102 180 1102 {lab=vss}
C {lab_pin.sym} 180 1102 0 1 {name=l99 lab=vss}
T {residual sink diode, Vov 0.26 V at ss} 0 1164 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1102 0 0 {name=EC1 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1072 520 1052 {lab=s2}
C {lab_pin.sym} 520 1052 0 1 {name=l100 lab=s2}
N 480 1102 460 1102 {lab=e1}
C {lab_pin.sym} 460 1102 0 0 {name=l101 lab=e1}
N 520 1132 520 1152 {lab=vss}
C {lab_pin.sym} 520 1152 0 1 {name=l102 lab=vss}
N 520 1102 620 1102 {lab=vss}
C {lab_pin.sym} 620 1102 0 1 {name=l103 lab=vss}
T {next tail, 0.4 % sigma} 440 1164 0 0 0.25 0.25 {layer=8}
T {stage 2} 1820 782 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 902 0 0 {name=A2 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 872 1960 852 {lab=p1}
C {lab_pin.sym} 1960 852 0 1 {name=l104 lab=p1}
N 1920 902 1900 902 {lab=g2}
C {lab_pin.sym} 1900 902 0 0 {name=l105 lab=g2}
N 1960 932 1960 952 {lab=s2}
C {lab_pin.sym} 1960 952 0 1 {name=l106 lab=s2}
N 1960 902 2060 902 {lab=vss}
C {lab_pin.sym} 2060 902 0 1 {name=l107 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 1880 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 902 0 0 {name=B2 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 872 2400 852 {lab=r2}
C {lab_pin.sym} 2400 852 0 1 {name=l108 lab=r2}
N 2360 902 2340 902 {lab=h2}
C {lab_pin.sym} 2340 902 0 0 {name=l109 lab=h2}
N 2400 932 2400 952 {lab=s2}
C {lab_pin.sym} 2400 952 0 1 {name=l110 lab=s2}
N 2400 902 2500 902 {lab=vss}
C {lab_pin.sym} 2500 902 0 1 {name=l111 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 2320 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 902 0 0 {name=RD2 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2840 932 2840 952 {lab=r2}
C {lab_pin.sym} 2840 952 0 1 {name=l112 lab=r2}
N 2800 902 2780 902 {lab=r2}
C {lab_pin.sym} 2780 902 0 0 {name=l113 lab=r2}
N 2840 872 2840 852 {lab=vdd}
C {lab_pin.sym} 2840 852 0 1 {name=l114 lab=vdd}
N 2840 902 2940 902 {lab=vdd}
C {lab_pin.sym} 2940 902 0 1 {name=l115 lab=vdd}
T {residual diode, Vov 0.27 V at ss} 2760 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 902 0 0 {name=RC2 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3280 932 3280 952 {lab=e2}
C {lab_pin.sym} 3280 952 0 1 {name=l116 lab=e2}
N 3240 902 3220 902 {lab=r2}
C {lab_pin.sym} 3220 902 0 0 {name=l117 lab=r2}
N 3280 872 3280 852 {lab=vdd}
C {lab_pin.sym} 3280 852 0 1 {name=l118 lab=vdd}
N 3280 902 3380 902 {lab=vdd}
C {lab_pin.sym} 3380 902 0 1 {name=l119 lab=vdd}
T {residual copy, 0.9 % sigma} 3200 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1102 0 0 {name=ED2 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 1072 1960 1052 {lab=e2}
C {lab_pin.sym} 1960 1052 0 1 {name=l120 lab=e2}
N 1920 1102 1900 1102 {lab=e2}
C {lab_pin.sym} 1900 1102 0 0 {name=l121 lab=e2}
N 1960 1132 1960 1152 {lab=vss}
C {lab_pin.sym} 1960 1152 0 1 {name=l122 lab=vss}
N 1960 1102 2060 1102 {lab=vss}
C {lab_pin.sym} 2060 1102 0 1 {name=l123 lab=vss}
T {residual sink diode, Vov 0.26 V at ss} 1880 1164 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1102 0 0 {name=EC2 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 1072 2400 1052 {lab=s3}
C {lab_pin.sym} 2400 1052 0 1 {name=l124 lab=s3}
N 2360 1102 2340 1102 {lab=e2}
C {lab_pin.sym} 2340 1102 0 0 {name=l125 lab=e2}
N 2400 1132 2400 1152 {lab=vss}
C {lab_pin.sym} 2400 1152 0 1 {name=l126 lab=vss}
N 2400 1102 2500 1102 {lab=vss}
C {lab_pin.sym} 2500 1102 0 1 {name=l127 lab=vss}
T {next tail, 0.4 % sigma} 2320 1164 0 0 0.25 0.25 {layer=8}
T {stage 3} 3700 782 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 902 0 0 {name=A3 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 872 3840 852 {lab=p2}
C {lab_pin.sym} 3840 852 0 1 {name=l128 lab=p2}
N 3800 902 3780 902 {lab=g3}
C {lab_pin.sym} 3780 902 0 0 {name=l129 lab=g3}
N 3840 932 3840 952 {lab=s3}
C {lab_pin.sym} 3840 952 0 1 {name=l130 lab=s3}
N 3840 902 3940 902 {lab=vss}
C {lab_pin.sym} 3940 902 0 1 {name=l131 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 3760 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 902 0 0 {name=B3 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 872 4280 852 {lab=r3}
C {lab_pin.sym} 4280 852 0 1 {name=l132 lab=r3}
N 4240 902 4220 902 {lab=h3}
C {lab_pin.sym} 4220 902 0 0 {name=l133 lab=h3}
N 4280 932 4280 952 {lab=s3}
C {lab_pin.sym} 4280 952 0 1 {name=l134 lab=s3}
N 4280 902 4380 902 {lab=vss}
C {lab_pin.sym} 4380 902 0 1 {name=l135 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 4200 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 902 0 0 {name=RD3 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4720 932 4720 952 {lab=r3}
C {lab_pin.sym} 4720 952 0 1 {name=l136 lab=r3}
N 4680 902 4660 902 {lab=r3}
C {lab_pin.sym} 4660 902 0 0 {name=l137 lab=r3}
N 4720 872 4720 852 {lab=vdd}
C {lab_pin.sym} 4720 852 0 1 {name=l138 lab=vdd}
N 4720 902 4820 902 {lab=vdd}
C {lab_pin.sym} 4820 902 0 1 {name=l139 lab=vdd}
T {residual diode, Vov 0.27 V at ss} 4640 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5140 902 0 0 {name=RC3 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 5160 932 5160 952 {lab=e3}
C {lab_pin.sym} 5160 952 0 1 {name=l140 lab=e3}
N 5120 902 5100 902 {lab=r3}
C {lab_pin.sym} 5100 902 0 0 {name=l141 lab=r3}
N 5160 872 5160 852 {lab=vdd}
C {lab_pin.sym} 5160 852 0 1 {name=l142 lab=vdd}
N 5160 902 5260 902 {lab=vdd}
C {lab_pin.sym} 5260 902 0 1 {name=l143 lab=vdd}
T {residual copy, 0.9 % sigma} 5080 964 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1102 0 0 {name=ED3 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 1072 3840 1052 {lab=e3}
C {lab_pin.sym} 3840 1052 0 1 {name=l144 lab=e3}
N 3800 1102 3780 1102 {lab=e3}
C {lab_pin.sym} 3780 1102 0 0 {name=l145 lab=e3}
N 3840 1132 3840 1152 {lab=vss}
C {lab_pin.sym} 3840 1152 0 1 {name=l146 lab=vss}
N 3840 1102 3940 1102 {lab=vss}
C {lab_pin.sym} 3940 1102 0 1 {name=l147 lab=vss}
T {residual sink diode, Vov 0.26 V at ss} 3760 1164 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1102 0 0 {name=EC3 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 1072 4280 1052 {lab=s4}
C {lab_pin.sym} 4280 1052 0 1 {name=l148 lab=s4}
N 4240 1102 4220 1102 {lab=e3}
C {lab_pin.sym} 4220 1102 0 0 {name=l149 lab=e3}
N 4280 1132 4280 1152 {lab=vss}
C {lab_pin.sym} 4280 1152 0 1 {name=l150 lab=vss}
N 4280 1102 4380 1102 {lab=vss}
C {lab_pin.sym} 4380 1102 0 1 {name=l151 lab=vss}
T {next tail, 0.4 % sigma} 4200 1164 0 0 0.25 0.25 {layer=8}
T {stage 4} -60 1342 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1462 0 0 {name=A4 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 1432 80 1412 {lab=p3}
C {lab_pin.sym} 80 1412 0 1 {name=l152 lab=p3}
N 40 1462 20 1462 {lab=g4}
C {lab_pin.sym} 20 1462 0 0 {name=l153 lab=g4}
N 80 1492 80 1512 {lab=s4}
C {lab_pin.sym} 80 1512 0 1 {name=l154 lab=s4}
N 80 1462 180 1462 {lab=vss}
C {lab_pin.sym} 180 1462 0 1 {name=l155 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 0 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1462 0 0 {name=B4 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1432 520 1412 {lab=r4}
C {lab_pin.sym} 520 1412 0 1 {name=l156 lab=r4}
N 480 1462 460 1462 {lab=h4}
C {lab_pin.sym} 460 1462 0 0 {name=l157 lab=h4}
N 520 1492 520 1512 {lab=s4}
C {lab_pin.sym} 520 1512 0 1 {name=l158 lab=s4}
N 520 1462 620 1462 {lab=vss}
C {lab_pin.sym} 620 1462 0 1 {name=l159 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 440 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1462 0 0 {name=RD4 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 1492 960 1512 {lab=r4}
C {lab_pin.sym} 960 1512 0 1 {name=l160 lab=r4}
N 920 1462 900 1462 {lab=r4}
C {lab_pin.sym} 900 1462 0 0 {name=l161 lab=r4}
N 960 1432 960 1412 {lab=vdd}
C {lab_pin.sym} 960 1412 0 1 {name=l162 lab=vdd}
N 960 1462 1060 1462 {lab=vdd}
C {lab_pin.sym} 1060 1462 0 1 {name=l163 lab=vdd}
T {residual diode, Vov 0.27 V at ss} 880 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1462 0 0 {name=RC4 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 1492 1400 1512 {lab=e4}
C {lab_pin.sym} 1400 1512 0 1 {name=l164 lab=e4}
N 1360 1462 1340 1462 {lab=r4}
C {lab_pin.sym} 1340 1462 0 0 {name=l165 lab=r4}
N 1400 1432 1400 1412 {lab=vdd}
C {lab_pin.sym} 1400 1412 0 1 {name=l166 lab=vdd}
N 1400 1462 1500 1462 {lab=vdd}
C {lab_pin.sym} 1500 1462 0 1 {name=l167 lab=vdd}
T {residual copy, 0.9 % sigma} 1320 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 1662 0 0 {name=ED4 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 1632 80 1612 {lab=e4}
C {lab_pin.sym} 80 1612 0 1 {name=l168 lab=e4}
N 40 1662 20 1662 {lab=e4}
C {lab_pin.sym} 20 1662 0 0 {name=l169 lab=e4}
N 80 1692 80 1712 {lab=vss}
C {lab_pin.sym} 80 1712 0 1 {name=l170 lab=vss}
N 80 1662 180 1662 {lab=vss}
C {lab_pin.sym} 180 1662 0 1 {name=l171 lab=vss}
T {residual sink diode, Vov 0.26 V at ss} 0 1724 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1662 0 0 {name=EC4 W=2.9 L=16 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 nrd='0.14/2.9' nrs='0.14/2.9' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1632 520 1612 {lab=s5}
C {lab_pin.sym} 520 1612 0 1 {name=l172 lab=s5}
N 480 1662 460 1662 {lab=e4}
C {lab_pin.sym} 460 1662 0 0 {name=l173 lab=e4}
N 520 1692 520 1712 {lab=vss}
C {lab_pin.sym} 520 1712 0 1 {name=l174 lab=vss}
N 520 1662 620 1662 {lab=vss}
C {lab_pin.sym} 620 1662 0 1 {name=l175 lab=vss}
T {next tail, 0.4 % sigma} 440 1724 0 0 0.25 0.25 {layer=8}
T {stage 5} 1820 1342 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1462 0 0 {name=A5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 1432 1960 1412 {lab=p4}
C {lab_pin.sym} 1960 1412 0 1 {name=l176 lab=p4}
N 1920 1462 1900 1462 {lab=g5}
C {lab_pin.sym} 1900 1462 0 0 {name=l177 lab=g5}
N 1960 1492 1960 1512 {lab=s5}
C {lab_pin.sym} 1960 1512 0 1 {name=l178 lab=s5}
N 1960 1462 2060 1462 {lab=vss}
C {lab_pin.sym} 2060 1462 0 1 {name=l179 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 1880 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1462 0 0 {name=B5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 1432 2400 1412 {lab=p5}
C {lab_pin.sym} 2400 1412 0 1 {name=l180 lab=p5}
N 2360 1462 2340 1462 {lab=h5}
C {lab_pin.sym} 2340 1462 0 0 {name=l181 lab=h5}
N 2400 1492 2400 1512 {lab=s5}
C {lab_pin.sym} 2400 1512 0 1 {name=l182 lab=s5}
N 2400 1462 2500 1462 {lab=vss}
C {lab_pin.sym} 2500 1462 0 1 {name=l183 lab=vss}
T {weak inversion, 16 um2, offset 1.2 mV} 2320 1524 0 0 0.25 0.25 {layer=8}
T {tap 0 tail, 8.7 times the replica} 2820 1342 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1462 0 0 {name=PD0 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2960 1492 2960 1512 {lab=p0}
C {lab_pin.sym} 2960 1512 0 1 {name=l184 lab=p0}
N 2920 1462 2900 1462 {lab=p0}
C {lab_pin.sym} 2900 1462 0 0 {name=l185 lab=p0}
N 2960 1432 2960 1412 {lab=vdd}
C {lab_pin.sym} 2960 1412 0 1 {name=l186 lab=vdd}
N 2960 1462 3060 1462 {lab=vdd}
C {lab_pin.sym} 3060 1462 0 1 {name=l187 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 2880 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 1462 0 0 {name=PC0 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3400 1492 3400 1512 {lab=d0}
C {lab_pin.sym} 3400 1512 0 1 {name=l188 lab=d0}
N 3360 1462 3340 1462 {lab=p0}
C {lab_pin.sym} 3340 1462 0 0 {name=l189 lab=p0}
N 3400 1432 3400 1412 {lab=vdd}
C {lab_pin.sym} 3400 1412 0 1 {name=l190 lab=vdd}
N 3400 1462 3500 1462 {lab=vdd}
C {lab_pin.sym} 3500 1462 0 1 {name=l191 lab=vdd}
T {tap copy, 0.9 % sigma} 3320 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1462 0 0 {name=ND0 W=1.4 L=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd='0.14/1.4' nrs='0.14/1.4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 1432 3840 1412 {lab=d0}
C {lab_pin.sym} 3840 1412 0 1 {name=l192 lab=d0}
N 3800 1462 3780 1462 {lab=d0}
C {lab_pin.sym} 3780 1462 0 0 {name=l193 lab=d0}
N 3840 1492 3840 1512 {lab=vss}
C {lab_pin.sym} 3840 1512 0 1 {name=l194 lab=vss}
N 3840 1462 3940 1462 {lab=vss}
C {lab_pin.sym} 3940 1462 0 1 {name=l195 lab=vss}
T {tap sink diode, sized to its peak current} 3760 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1462 0 0 {name=NT0 W=12.13 L=8 nf=8 ad=1.7589 as=2.1986 pd=14.45 ps=18.0625 nrd='0.14/12.13' nrs='0.14/12.13' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 1432 4280 1412 {lab=i0}
C {lab_pin.sym} 4280 1412 0 1 {name=l196 lab=i0}
N 4240 1462 4220 1462 {lab=d0}
C {lab_pin.sym} 4220 1462 0 0 {name=l197 lab=d0}
N 4280 1492 4280 1512 {lab=vss}
C {lab_pin.sym} 4280 1512 0 1 {name=l198 lab=vss}
N 4280 1462 4380 1462 {lab=vss}
C {lab_pin.sym} 4380 1462 0 1 {name=l199 lab=vss}
T {8.7 units, lifts the top against tap 0 saturation} 4200 1524 0 0 0.25 0.25 {layer=8}
T {tap 1 tail, eight times the replica} 4700 1342 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4820 1462 0 0 {name=PD1 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4840 1492 4840 1512 {lab=p1}
C {lab_pin.sym} 4840 1512 0 1 {name=l200 lab=p1}
N 4800 1462 4780 1462 {lab=p1}
C {lab_pin.sym} 4780 1462 0 0 {name=l201 lab=p1}
N 4840 1432 4840 1412 {lab=vdd}
C {lab_pin.sym} 4840 1412 0 1 {name=l202 lab=vdd}
N 4840 1462 4940 1462 {lab=vdd}
C {lab_pin.sym} 4940 1462 0 1 {name=l203 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 4760 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5260 1462 0 0 {name=PC1 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 5280 1492 5280 1512 {lab=d1}
C {lab_pin.sym} 5280 1512 0 1 {name=l204 lab=d1}
N 5240 1462 5220 1462 {lab=p1}
C {lab_pin.sym} 5220 1462 0 0 {name=l205 lab=p1}
N 5280 1432 5280 1412 {lab=vdd}
C {lab_pin.sym} 5280 1412 0 1 {name=l206 lab=vdd}
N 5280 1462 5380 1462 {lab=vdd}
C {lab_pin.sym} 5380 1462 0 1 {name=l207 lab=vdd}
T {tap copy, 0.9 % sigma} 5200 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5700 1462 0 0 {name=ND1 W=1.2 L=8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd='0.14/1.2' nrs='0.14/1.2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5720 1432 5720 1412 {lab=d1}
C {lab_pin.sym} 5720 1412 0 1 {name=l208 lab=d1}
N 5680 1462 5660 1462 {lab=d1}
C {lab_pin.sym} 5660 1462 0 0 {name=l209 lab=d1}
N 5720 1492 5720 1512 {lab=vss}
C {lab_pin.sym} 5720 1512 0 1 {name=l210 lab=vss}
N 5720 1462 5820 1462 {lab=vss}
C {lab_pin.sym} 5820 1462 0 1 {name=l211 lab=vss}
T {tap sink diode, sized to its peak current} 5640 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 6140 1462 0 0 {name=NT1 W=9.6 L=8 nf=8 ad=1.392 as=1.74 pd=11.92 ps=14.9 nrd='0.14/9.6' nrs='0.14/9.6' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 6160 1432 6160 1412 {lab=i1}
C {lab_pin.sym} 6160 1412 0 1 {name=l212 lab=i1}
N 6120 1462 6100 1462 {lab=d1}
C {lab_pin.sym} 6100 1462 0 0 {name=l213 lab=d1}
N 6160 1492 6160 1512 {lab=vss}
C {lab_pin.sym} 6160 1512 0 1 {name=l214 lab=vss}
N 6160 1462 6260 1462 {lab=vss}
C {lab_pin.sym} 6260 1462 0 1 {name=l215 lab=vss}
T {tail, eight units, VDS 0.31 V at ss} 6080 1524 0 0 0.25 0.25 {layer=8}
T {tap 2 tail, eight times the replica} -60 1902 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 2022 0 0 {name=PD2 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 2052 80 2072 {lab=p2}
C {lab_pin.sym} 80 2072 0 1 {name=l216 lab=p2}
N 40 2022 20 2022 {lab=p2}
C {lab_pin.sym} 20 2022 0 0 {name=l217 lab=p2}
N 80 1992 80 1972 {lab=vdd}
C {lab_pin.sym} 80 1972 0 1 {name=l218 lab=vdd}
N 80 2022 180 2022 {lab=vdd}
C {lab_pin.sym} 180 2022 0 1 {name=l219 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 0 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2022 0 0 {name=PC2 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 2052 520 2072 {lab=d2}
C {lab_pin.sym} 520 2072 0 1 {name=l220 lab=d2}
N 480 2022 460 2022 {lab=p2}
C {lab_pin.sym} 460 2022 0 0 {name=l221 lab=p2}
N 520 1992 520 1972 {lab=vdd}
C {lab_pin.sym} 520 1972 0 1 {name=l222 lab=vdd}
N 520 2022 620 2022 {lab=vdd}
C {lab_pin.sym} 620 2022 0 1 {name=l223 lab=vdd}
T {tap copy, 0.9 % sigma} 440 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 2022 0 0 {name=ND2 W=1.3 L=8 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd='0.14/1.3' nrs='0.14/1.3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 1992 960 1972 {lab=d2}
C {lab_pin.sym} 960 1972 0 1 {name=l224 lab=d2}
N 920 2022 900 2022 {lab=d2}
C {lab_pin.sym} 900 2022 0 0 {name=l225 lab=d2}
N 960 2052 960 2072 {lab=vss}
C {lab_pin.sym} 960 2072 0 1 {name=l226 lab=vss}
N 960 2022 1060 2022 {lab=vss}
C {lab_pin.sym} 1060 2022 0 1 {name=l227 lab=vss}
T {tap sink diode, sized to its peak current} 880 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2022 0 0 {name=NT2 W=10.4 L=8 nf=8 ad=1.508 as=1.885 pd=12.72 ps=15.9 nrd='0.14/10.4' nrs='0.14/10.4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 1992 1400 1972 {lab=i2}
C {lab_pin.sym} 1400 1972 0 1 {name=l228 lab=i2}
N 1360 2022 1340 2022 {lab=d2}
C {lab_pin.sym} 1340 2022 0 0 {name=l229 lab=d2}
N 1400 2052 1400 2072 {lab=vss}
C {lab_pin.sym} 1400 2072 0 1 {name=l230 lab=vss}
N 1400 2022 1500 2022 {lab=vss}
C {lab_pin.sym} 1500 2022 0 1 {name=l231 lab=vss}
T {tail, eight units, VDS 0.31 V at ss} 1320 2084 0 0 0.25 0.25 {layer=8}
T {tap 3 tail, eight times the replica} 1820 1902 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 2022 0 0 {name=PD3 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1960 2052 1960 2072 {lab=p3}
C {lab_pin.sym} 1960 2072 0 1 {name=l232 lab=p3}
N 1920 2022 1900 2022 {lab=p3}
C {lab_pin.sym} 1900 2022 0 0 {name=l233 lab=p3}
N 1960 1992 1960 1972 {lab=vdd}
C {lab_pin.sym} 1960 1972 0 1 {name=l234 lab=vdd}
N 1960 2022 2060 2022 {lab=vdd}
C {lab_pin.sym} 2060 2022 0 1 {name=l235 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 1880 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 2022 0 0 {name=PC3 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2400 2052 2400 2072 {lab=d3}
C {lab_pin.sym} 2400 2072 0 1 {name=l236 lab=d3}
N 2360 2022 2340 2022 {lab=p3}
C {lab_pin.sym} 2340 2022 0 0 {name=l237 lab=p3}
N 2400 1992 2400 1972 {lab=vdd}
C {lab_pin.sym} 2400 1972 0 1 {name=l238 lab=vdd}
N 2400 2022 2500 2022 {lab=vdd}
C {lab_pin.sym} 2500 2022 0 1 {name=l239 lab=vdd}
T {tap copy, 0.9 % sigma} 2320 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2022 0 0 {name=ND3 W=1.1 L=8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd='0.14/1.1' nrs='0.14/1.1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 1992 2840 1972 {lab=d3}
C {lab_pin.sym} 2840 1972 0 1 {name=l240 lab=d3}
N 2800 2022 2780 2022 {lab=d3}
C {lab_pin.sym} 2780 2022 0 0 {name=l241 lab=d3}
N 2840 2052 2840 2072 {lab=vss}
C {lab_pin.sym} 2840 2072 0 1 {name=l242 lab=vss}
N 2840 2022 2940 2022 {lab=vss}
C {lab_pin.sym} 2940 2022 0 1 {name=l243 lab=vss}
T {tap sink diode, sized to its peak current} 2760 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3260 2022 0 0 {name=NT3 W=8.8 L=8 nf=8 ad=1.276 as=1.595 pd=11.12 ps=13.9 nrd='0.14/8.8' nrs='0.14/8.8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 1992 3280 1972 {lab=i3}
C {lab_pin.sym} 3280 1972 0 1 {name=l244 lab=i3}
N 3240 2022 3220 2022 {lab=d3}
C {lab_pin.sym} 3220 2022 0 0 {name=l245 lab=d3}
N 3280 2052 3280 2072 {lab=vss}
C {lab_pin.sym} 3280 2072 0 1 {name=l246 lab=vss}
N 3280 2022 3380 2022 {lab=vss}
C {lab_pin.sym} 3380 2022 0 1 {name=l247 lab=vss}
T {tail, eight units, VDS 0.31 V at ss} 3200 2084 0 0 0.25 0.25 {layer=8}
T {tap 4 tail, eight times the replica} 3700 1902 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 2022 0 0 {name=PD4 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3840 2052 3840 2072 {lab=p4}
C {lab_pin.sym} 3840 2072 0 1 {name=l248 lab=p4}
N 3800 2022 3780 2022 {lab=p4}
C {lab_pin.sym} 3780 2022 0 0 {name=l249 lab=p4}
N 3840 1992 3840 1972 {lab=vdd}
C {lab_pin.sym} 3840 1972 0 1 {name=l250 lab=vdd}
N 3840 2022 3940 2022 {lab=vdd}
C {lab_pin.sym} 3940 2022 0 1 {name=l251 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 3760 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 2022 0 0 {name=PC4 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4280 2052 4280 2072 {lab=d4}
C {lab_pin.sym} 4280 2072 0 1 {name=l252 lab=d4}
N 4240 2022 4220 2022 {lab=p4}
C {lab_pin.sym} 4220 2022 0 0 {name=l253 lab=p4}
N 4280 1992 4280 1972 {lab=vdd}
C {lab_pin.sym} 4280 1972 0 1 {name=l254 lab=vdd}
N 4280 2022 4380 2022 {lab=vdd}
C {lab_pin.sym} 4380 2022 0 1 {name=l255 lab=vdd}
T {tap copy, 0.9 % sigma} 4200 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 2022 0 0 {name=ND4 W=1.35 L=8 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 nrd='0.14/1.35' nrs='0.14/1.35' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 1992 4720 1972 {lab=d4}
C {lab_pin.sym} 4720 1972 0 1 {name=l256 lab=d4}
N 4680 2022 4660 2022 {lab=d4}
C {lab_pin.sym} 4660 2022 0 0 {name=l257 lab=d4}
N 4720 2052 4720 2072 {lab=vss}
C {lab_pin.sym} 4720 2072 0 1 {name=l258 lab=vss}
N 4720 2022 4820 2022 {lab=vss}
C {lab_pin.sym} 4820 2022 0 1 {name=l259 lab=vss}
T {tap sink diode, sized to its peak current} 4640 2084 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5140 2022 0 0 {name=NT4 W=10.8 L=8 nf=8 ad=1.566 as=1.9575 pd=13.12 ps=16.4 nrd='0.14/10.8' nrs='0.14/10.8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 1992 5160 1972 {lab=i4}
C {lab_pin.sym} 5160 1972 0 1 {name=l260 lab=i4}
N 5120 2022 5100 2022 {lab=d4}
C {lab_pin.sym} 5100 2022 0 0 {name=l261 lab=d4}
N 5160 2052 5160 2072 {lab=vss}
C {lab_pin.sym} 5160 2072 0 1 {name=l262 lab=vss}
N 5160 2022 5260 2022 {lab=vss}
C {lab_pin.sym} 5260 2022 0 1 {name=l263 lab=vss}
T {tail, eight units, VDS 0.31 V at ss} 5080 2084 0 0 0.25 0.25 {layer=8}
T {tap 5 tail, six times the replica} -60 2262 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 2382 0 0 {name=PD5 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 2412 80 2432 {lab=p5}
C {lab_pin.sym} 80 2432 0 1 {name=l264 lab=p5}
N 40 2382 20 2382 {lab=p5}
C {lab_pin.sym} 20 2382 0 0 {name=l265 lab=p5}
N 80 2352 80 2332 {lab=vdd}
C {lab_pin.sym} 80 2332 0 1 {name=l266 lab=vdd}
N 80 2382 180 2382 {lab=vdd}
C {lab_pin.sym} 180 2382 0 1 {name=l267 lab=vdd}
T {tap diode, lvt for headroom, Vov 0.27 V at ss} 0 2444 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2382 0 0 {name=PC5 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 2412 520 2432 {lab=d5}
C {lab_pin.sym} 520 2432 0 1 {name=l268 lab=d5}
N 480 2382 460 2382 {lab=p5}
C {lab_pin.sym} 460 2382 0 0 {name=l269 lab=p5}
N 520 2352 520 2332 {lab=vdd}
C {lab_pin.sym} 520 2332 0 1 {name=l270 lab=vdd}
N 520 2382 620 2382 {lab=vdd}
C {lab_pin.sym} 620 2382 0 1 {name=l271 lab=vdd}
T {tap copy, 0.9 % sigma} 440 2444 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 2382 0 0 {name=ND5 W=1.55 L=8 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 nrd='0.14/1.55' nrs='0.14/1.55' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 2352 960 2332 {lab=d5}
C {lab_pin.sym} 960 2332 0 1 {name=l272 lab=d5}
N 920 2382 900 2382 {lab=d5}
C {lab_pin.sym} 900 2382 0 0 {name=l273 lab=d5}
N 960 2412 960 2432 {lab=vss}
C {lab_pin.sym} 960 2432 0 1 {name=l274 lab=vss}
N 960 2382 1060 2382 {lab=vss}
C {lab_pin.sym} 1060 2382 0 1 {name=l275 lab=vss}
T {tap sink diode, sized to its peak current} 880 2444 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2382 0 0 {name=NT5 W=9.3 L=8 nf=6 ad=1.3485 as=1.798 pd=11.04 ps=14.72 nrd='0.14/9.3' nrs='0.14/9.3' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2352 1400 2332 {lab=i5}
C {lab_pin.sym} 1400 2332 0 1 {name=l276 lab=i5}
N 1360 2382 1340 2382 {lab=d5}
C {lab_pin.sym} 1340 2382 0 0 {name=l277 lab=d5}
N 1400 2412 1400 2432 {lab=vss}
C {lab_pin.sym} 1400 2432 0 1 {name=l278 lab=vss}
N 1400 2382 1500 2382 {lab=vss}
C {lab_pin.sym} 1500 2382 0 1 {name=l279 lab=vss}
T {six units, stretches the low end} 1320 2444 0 0 0.25 0.25 {layer=8}
T {leakage replica for the tap mirrors} 1820 2262 0 0 0.5 0.5 {}
T {An lvt copy leaks about 1.3 nA at ff 85 C with its gate at vdd, and twelve times that in a tap
that should be off lifted the bottom of the law by 1 dB. Each sink diode gives the replica's leak back.} 1820 2296 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 2426 0 0 {name=LK W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd='0.14/6' nrs='0.14/6' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1960 2456 1960 2476 {lab=lk}
C {lab_pin.sym} 1960 2476 0 1 {name=l280 lab=lk}
N 1920 2426 1900 2426 {lab=vdd}
C {lab_pin.sym} 1900 2426 0 0 {name=l281 lab=vdd}
N 1960 2396 1960 2376 {lab=vdd}
C {lab_pin.sym} 1960 2376 0 1 {name=l282 lab=vdd}
N 1960 2426 2060 2426 {lab=vdd}
C {lab_pin.sym} 2060 2426 0 1 {name=l283 lab=vdd}
T {off copy, same as PC} 1880 2488 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2426 0 0 {name=LD W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 2396 2400 2376 {lab=lk}
C {lab_pin.sym} 2400 2376 0 1 {name=l284 lab=lk}
N 2360 2426 2340 2426 {lab=lk}
C {lab_pin.sym} 2340 2426 0 0 {name=l285 lab=lk}
N 2400 2456 2400 2476 {lab=vss}
C {lab_pin.sym} 2400 2476 0 1 {name=l286 lab=vss}
N 2400 2426 2500 2426 {lab=vss}
C {lab_pin.sym} 2500 2426 0 1 {name=l287 lab=vss}
T {leak diode} 2320 2488 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2426 0 0 {name=LB0 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 2396 2840 2376 {lab=d0}
C {lab_pin.sym} 2840 2376 0 1 {name=l288 lab=d0}
N 2800 2426 2780 2426 {lab=lk}
C {lab_pin.sym} 2780 2426 0 0 {name=l289 lab=lk}
N 2840 2456 2840 2476 {lab=vss}
C {lab_pin.sym} 2840 2476 0 1 {name=l290 lab=vss}
N 2840 2426 2940 2426 {lab=vss}
C {lab_pin.sym} 2940 2426 0 1 {name=l291 lab=vss}
T {leak return} 2760 2488 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3260 2426 0 0 {name=LB1 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 2396 3280 2376 {lab=d1}
C {lab_pin.sym} 3280 2376 0 1 {name=l292 lab=d1}
N 3240 2426 3220 2426 {lab=lk}
C {lab_pin.sym} 3220 2426 0 0 {name=l293 lab=lk}
N 3280 2456 3280 2476 {lab=vss}
C {lab_pin.sym} 3280 2476 0 1 {name=l294 lab=vss}
N 3280 2426 3380 2426 {lab=vss}
C {lab_pin.sym} 3380 2426 0 1 {name=l295 lab=vss}
T {leak return} 3200 2488 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2626 0 0 {name=LB2 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 2596 1960 2576 {lab=d2}
C {lab_pin.sym} 1960 2576 0 1 {name=l296 lab=d2}
N 1920 2626 1900 2626 {lab=lk}
C {lab_pin.sym} 1900 2626 0 0 {name=l297 lab=lk}
N 1960 2656 1960 2676 {lab=vss}
C {lab_pin.sym} 1960 2676 0 1 {name=l298 lab=vss}
N 1960 2626 2060 2626 {lab=vss}
C {lab_pin.sym} 2060 2626 0 1 {name=l299 lab=vss}
T {leak return} 1880 2688 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2626 0 0 {name=LB3 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 2596 2400 2576 {lab=d3}
C {lab_pin.sym} 2400 2576 0 1 {name=l300 lab=d3}
N 2360 2626 2340 2626 {lab=lk}
C {lab_pin.sym} 2340 2626 0 0 {name=l301 lab=lk}
N 2400 2656 2400 2676 {lab=vss}
C {lab_pin.sym} 2400 2676 0 1 {name=l302 lab=vss}
N 2400 2626 2500 2626 {lab=vss}
C {lab_pin.sym} 2500 2626 0 1 {name=l303 lab=vss}
T {leak return} 2320 2688 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2626 0 0 {name=LB4 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 2596 2840 2576 {lab=d4}
C {lab_pin.sym} 2840 2576 0 1 {name=l304 lab=d4}
N 2800 2626 2780 2626 {lab=lk}
C {lab_pin.sym} 2780 2626 0 0 {name=l305 lab=lk}
N 2840 2656 2840 2676 {lab=vss}
C {lab_pin.sym} 2840 2676 0 1 {name=l306 lab=vss}
N 2840 2626 2940 2626 {lab=vss}
C {lab_pin.sym} 2940 2626 0 1 {name=l307 lab=vss}
T {leak return} 2760 2688 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3260 2626 0 0 {name=LB5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 2596 3280 2576 {lab=d5}
C {lab_pin.sym} 3280 2576 0 1 {name=l308 lab=d5}
N 3240 2626 3220 2626 {lab=lk}
C {lab_pin.sym} 3220 2626 0 0 {name=l309 lab=lk}
N 3280 2656 3280 2676 {lab=vss}
C {lab_pin.sym} 3280 2676 0 1 {name=l310 lab=vss}
N 3280 2626 3380 2626 {lab=vss}
C {lab_pin.sym} 3380 2626 0 1 {name=l311 lab=vss}
T {leak return} 3200 2688 0 0 0.25 0.25 {layer=8}
