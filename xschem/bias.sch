v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Bandgap core, poly-referenced mirrors, PTAT unit, pivot and vcm} -400 -460 0 0 0.6 0.6 {}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=vbg}
C {iopin.sym} -360 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -360 160 0 0 {name=p5 lab=vpiv}
C {iopin.sym} -360 200 0 0 {name=p6 lab=nb}
C {iopin.sym} -360 240 0 0 {name=p7 lab=pb}
C {iopin.sym} -360 280 0 0 {name=p8 lab=np}
T {core mirrors, low-threshold so that pg keeps the amplifier's range at ss 1.62 V -40 C with 0.1 V more overdrive and a 0.19 V degeneration drop; their copy into the string sets vbg, so each is 256 um2 and degenerated} -60 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 120 0 0 {name=PA W=32 L=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 150 80 170 {lab=na}
C {lab_pin.sym} 80 170 0 1 {name=l1 lab=na}
N 40 120 20 120 {lab=pg}
C {lab_pin.sym} 20 120 0 0 {name=l2 lab=pg}
N 80 90 80 70 {lab=sa}
C {lab_pin.sym} 80 70 0 1 {name=l3 lab=sa}
N 80 120 180 120 {lab=vdd}
C {lab_pin.sym} 180 120 0 1 {name=l4 lab=vdd}
T {degenerated mirror, 256 um2} 0 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=PB W=32 L=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 150 520 170 {lab=nb8}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=nb8}
N 480 120 460 120 {lab=pg}
C {lab_pin.sym} 460 120 0 0 {name=l6 lab=pg}
N 520 90 520 70 {lab=sb}
C {lab_pin.sym} 520 70 0 1 {name=l7 lab=sb}
N 520 120 620 120 {lab=vdd}
C {lab_pin.sym} 620 120 0 1 {name=l8 lab=vdd}
T {degenerated mirror, 256 um2} 440 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 120 0 0 {name=PC W=32 L=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 150 960 170 {lab=vbg}
C {lab_pin.sym} 960 170 0 1 {name=l9 lab=vbg}
N 920 120 900 120 {lab=pg}
C {lab_pin.sym} 900 120 0 0 {name=l10 lab=pg}
N 960 90 960 70 {lab=sc}
C {lab_pin.sym} 960 70 0 1 {name=l11 lab=sc}
N 960 120 1060 120 {lab=vdd}
C {lab_pin.sym} 1060 120 0 1 {name=l12 lab=vdd}
T {degenerated copy to string, 256 um2} 880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 120 0 0 {name=PD W=32 L=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 150 1400 170 {lab=nb}
C {lab_pin.sym} 1400 170 0 1 {name=l13 lab=nb}
N 1360 120 1340 120 {lab=pg}
C {lab_pin.sym} 1340 120 0 0 {name=l14 lab=pg}
N 1400 90 1400 70 {lab=sd}
C {lab_pin.sym} 1400 70 0 1 {name=l15 lab=sd}
N 1400 120 1500 120 {lab=vdd}
C {lab_pin.sym} 1500 120 0 1 {name=l16 lab=vdd}
T {degenerated copy to nb, 256 um2} 1320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 320 0 0 {name=CP W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 60 290 60 270 {lab=pg}
C {lab_pin.sym} 60 270 0 1 {name=l17 lab=pg}
N 60 350 60 370 {lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l18 lab=vdd}
T {dominant pole 3.2 pF, supply tracking; 63.8 deg of margin at ss_cold with the 640 um2 pair} 0 382 0 0 0.25 0.25 {layer=8}
T {pb diode at the unit size} 1820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 120 0 0 {name=PU W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 150 1960 170 {lab=pb}
C {lab_pin.sym} 1960 170 0 1 {name=l19 lab=pb}
N 1920 120 1900 120 {lab=pb}
C {lab_pin.sym} 1900 120 0 0 {name=l20 lab=pb}
N 1960 90 1960 70 {lab=vdd}
C {lab_pin.sym} 1960 70 0 1 {name=l21 lab=vdd}
N 1960 120 2060 120 {lab=vdd}
C {lab_pin.sym} 2060 120 0 1 {name=l22 lab=vdd}
T {unit diode} 1880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 120 0 0 {name=NU W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 90 2400 70 {lab=pb}
C {lab_pin.sym} 2400 70 0 1 {name=l23 lab=pb}
N 2360 120 2340 120 {lab=nb}
C {lab_pin.sym} 2340 120 0 0 {name=l24 lab=nb}
N 2400 150 2400 170 {lab=vss}
C {lab_pin.sym} 2400 170 0 1 {name=l25 lab=vss}
N 2400 120 2500 120 {lab=vss}
C {lab_pin.sym} 2500 120 0 1 {name=l26 lab=vss}
T {unit sink 10 uA} 2320 182 0 0 0.25 0.25 {layer=8}
T {pnp pair, ratio 1 to 8} 2820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/pnp_05v5.sym} 2940 120 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2960 150 2960 170 {lab=vss}
C {lab_pin.sym} 2960 170 0 1 {name=l27 lab=vss}
N 2920 120 2900 120 {lab=vss}
C {lab_pin.sym} 2900 120 0 0 {name=l28 lab=vss}
N 2960 90 2960 70 {lab=na}
C {lab_pin.sym} 2960 70 0 1 {name=l29 lab=na}
T {unit emitter} 2880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3380 120 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3400 150 3400 170 {lab=vss}
C {lab_pin.sym} 3400 170 0 1 {name=l30 lab=vss}
N 3360 120 3340 120 {lab=vss}
C {lab_pin.sym} 3340 120 0 0 {name=l31 lab=vss}
N 3400 90 3400 70 {lab=ne}
C {lab_pin.sym} 3400 70 0 1 {name=l32 lab=ne}
T {ratio 8} 3320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3820 120 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3840 150 3840 170 {lab=vss}
C {lab_pin.sym} 3840 170 0 1 {name=l33 lab=vss}
N 3800 120 3780 120 {lab=vss}
C {lab_pin.sym} 3780 120 0 0 {name=l34 lab=vss}
N 3840 90 3840 70 {lab=ne}
C {lab_pin.sym} 3840 70 0 1 {name=l35 lab=ne}
T {ratio 8} 3760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4260 120 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4280 150 4280 170 {lab=vss}
C {lab_pin.sym} 4280 170 0 1 {name=l36 lab=vss}
N 4240 120 4220 120 {lab=vss}
C {lab_pin.sym} 4220 120 0 0 {name=l37 lab=vss}
N 4280 90 4280 70 {lab=ne}
C {lab_pin.sym} 4280 70 0 1 {name=l38 lab=ne}
T {ratio 8} 4200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 2940 320 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2960 350 2960 370 {lab=vss}
C {lab_pin.sym} 2960 370 0 1 {name=l39 lab=vss}
N 2920 320 2900 320 {lab=vss}
C {lab_pin.sym} 2900 320 0 0 {name=l40 lab=vss}
N 2960 290 2960 270 {lab=ne}
C {lab_pin.sym} 2960 270 0 1 {name=l41 lab=ne}
T {ratio 8} 2880 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3380 320 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3400 350 3400 370 {lab=vss}
C {lab_pin.sym} 3400 370 0 1 {name=l42 lab=vss}
N 3360 320 3340 320 {lab=vss}
C {lab_pin.sym} 3340 320 0 0 {name=l43 lab=vss}
N 3400 290 3400 270 {lab=ne}
C {lab_pin.sym} 3400 270 0 1 {name=l44 lab=ne}
T {ratio 8} 3320 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3820 320 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3840 350 3840 370 {lab=vss}
C {lab_pin.sym} 3840 370 0 1 {name=l45 lab=vss}
N 3800 320 3780 320 {lab=vss}
C {lab_pin.sym} 3780 320 0 0 {name=l46 lab=vss}
N 3840 290 3840 270 {lab=ne}
C {lab_pin.sym} 3840 270 0 1 {name=l47 lab=ne}
T {ratio 8} 3760 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4260 320 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4280 350 4280 370 {lab=vss}
C {lab_pin.sym} 4280 370 0 1 {name=l48 lab=vss}
N 4240 320 4220 320 {lab=vss}
C {lab_pin.sym} 4220 320 0 0 {name=l49 lab=vss}
N 4280 290 4280 270 {lab=ne}
C {lab_pin.sym} 4280 270 0 1 {name=l50 lab=ne}
T {ratio 8} 4200 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 2940 520 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 2960 550 2960 570 {lab=vss}
C {lab_pin.sym} 2960 570 0 1 {name=l51 lab=vss}
N 2920 520 2900 520 {lab=vss}
C {lab_pin.sym} 2900 520 0 0 {name=l52 lab=vss}
N 2960 490 2960 470 {lab=ne}
C {lab_pin.sym} 2960 470 0 1 {name=l53 lab=ne}
T {ratio 8} 2880 582 0 0 0.25 0.25 {layer=8}
T {PTAT resistor R1} 4700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4820 120 0 0 {name=R1 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 4820 150 4820 170 {lab=nb8}
C {lab_pin.sym} 4820 170 0 1 {name=l54 lab=nb8}
N 4820 90 4820 70 {lab=ne}
C {lab_pin.sym} 4820 70 0 1 {name=l55 lab=ne}
N 4800 120 4780 120 {lab=vss}
C {lab_pin.sym} 4780 120 0 0 {name=l56 lab=vss}
T {Vt ln8 over R1, ratio 10 flattens vbg; 1.41 um wide poly, 78 um2 for 0.23 % matching} 4760 182 0 0 0.25 0.25 {layer=8}
T {CTAT resistors R3, ten units per side, 1.41 um wide poly} -60 760 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 880 0 0 {name=R3a1 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 910 60 930 {lab=na}
C {lab_pin.sym} 60 930 0 1 {name=l57 lab=na}
N 60 850 60 830 {lab=ra1}
C {lab_pin.sym} 60 830 0 1 {name=l58 lab=ra1}
N 40 880 20 880 {lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l59 lab=vss}
T {Vbe over R3} 0 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 880 0 0 {name=R3a2 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 910 500 930 {lab=ra1}
C {lab_pin.sym} 500 930 0 1 {name=l60 lab=ra1}
N 500 850 500 830 {lab=ra2}
C {lab_pin.sym} 500 830 0 1 {name=l61 lab=ra2}
N 480 880 460 880 {lab=vss}
C {lab_pin.sym} 460 880 0 0 {name=l62 lab=vss}
T {Vbe over R3} 440 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 880 0 0 {name=R3a3 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 910 940 930 {lab=ra2}
C {lab_pin.sym} 940 930 0 1 {name=l63 lab=ra2}
N 940 850 940 830 {lab=ra3}
C {lab_pin.sym} 940 830 0 1 {name=l64 lab=ra3}
N 920 880 900 880 {lab=vss}
C {lab_pin.sym} 900 880 0 0 {name=l65 lab=vss}
T {Vbe over R3} 880 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 880 0 0 {name=R3a4 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 910 1380 930 {lab=ra3}
C {lab_pin.sym} 1380 930 0 1 {name=l66 lab=ra3}
N 1380 850 1380 830 {lab=ra4}
C {lab_pin.sym} 1380 830 0 1 {name=l67 lab=ra4}
N 1360 880 1340 880 {lab=vss}
C {lab_pin.sym} 1340 880 0 0 {name=l68 lab=vss}
T {Vbe over R3} 1320 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 1080 0 0 {name=R3a5 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 1110 60 1130 {lab=ra4}
C {lab_pin.sym} 60 1130 0 1 {name=l69 lab=ra4}
N 60 1050 60 1030 {lab=ra5}
C {lab_pin.sym} 60 1030 0 1 {name=l70 lab=ra5}
N 40 1080 20 1080 {lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l71 lab=vss}
T {Vbe over R3} 0 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1080 0 0 {name=R3a6 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 1110 500 1130 {lab=ra5}
C {lab_pin.sym} 500 1130 0 1 {name=l72 lab=ra5}
N 500 1050 500 1030 {lab=ra6}
C {lab_pin.sym} 500 1030 0 1 {name=l73 lab=ra6}
N 480 1080 460 1080 {lab=vss}
C {lab_pin.sym} 460 1080 0 0 {name=l74 lab=vss}
T {Vbe over R3} 440 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 1080 0 0 {name=R3a7 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 1110 940 1130 {lab=ra6}
C {lab_pin.sym} 940 1130 0 1 {name=l75 lab=ra6}
N 940 1050 940 1030 {lab=ra7}
C {lab_pin.sym} 940 1030 0 1 {name=l76 lab=ra7}
N 920 1080 900 1080 {lab=vss}
C {lab_pin.sym} 900 1080 0 0 {name=l77 lab=vss}
T {Vbe over R3} 880 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 1080 0 0 {name=R3a8 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 1110 1380 1130 {lab=ra7}
C {lab_pin.sym} 1380 1130 0 1 {name=l78 lab=ra7}
N 1380 1050 1380 1030 {lab=ra8}
C {lab_pin.sym} 1380 1030 0 1 {name=l79 lab=ra8}
N 1360 1080 1340 1080 {lab=vss}
C {lab_pin.sym} 1340 1080 0 0 {name=l80 lab=vss}
T {Vbe over R3} 1320 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 1280 0 0 {name=R3a9 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 1310 60 1330 {lab=ra8}
C {lab_pin.sym} 60 1330 0 1 {name=l81 lab=ra8}
N 60 1250 60 1230 {lab=ra9}
C {lab_pin.sym} 60 1230 0 1 {name=l82 lab=ra9}
N 40 1280 20 1280 {lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l83 lab=vss}
T {Vbe over R3} 0 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1280 0 0 {name=R3a10 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 1310 500 1330 {lab=ra9}
C {lab_pin.sym} 500 1330 0 1 {name=l84 lab=ra9}
N 500 1250 500 1230 {lab=vss}
C {lab_pin.sym} 500 1230 0 1 {name=l85 lab=vss}
N 480 1280 460 1280 {lab=vss}
C {lab_pin.sym} 460 1280 0 0 {name=l86 lab=vss}
T {Vbe over R3} 440 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 1280 0 0 {name=R3b1 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 1310 940 1330 {lab=nb8}
C {lab_pin.sym} 940 1330 0 1 {name=l87 lab=nb8}
N 940 1250 940 1230 {lab=rb1}
C {lab_pin.sym} 940 1230 0 1 {name=l88 lab=rb1}
N 920 1280 900 1280 {lab=vss}
C {lab_pin.sym} 900 1280 0 0 {name=l89 lab=vss}
T {Vbe over R3} 880 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 1280 0 0 {name=R3b2 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 1310 1380 1330 {lab=rb1}
C {lab_pin.sym} 1380 1330 0 1 {name=l90 lab=rb1}
N 1380 1250 1380 1230 {lab=rb2}
C {lab_pin.sym} 1380 1230 0 1 {name=l91 lab=rb2}
N 1360 1280 1340 1280 {lab=vss}
C {lab_pin.sym} 1340 1280 0 0 {name=l92 lab=vss}
T {Vbe over R3} 1320 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 1480 0 0 {name=R3b3 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 1510 60 1530 {lab=rb2}
C {lab_pin.sym} 60 1530 0 1 {name=l93 lab=rb2}
N 60 1450 60 1430 {lab=rb3}
C {lab_pin.sym} 60 1430 0 1 {name=l94 lab=rb3}
N 40 1480 20 1480 {lab=vss}
C {lab_pin.sym} 20 1480 0 0 {name=l95 lab=vss}
T {Vbe over R3} 0 1542 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1480 0 0 {name=R3b4 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 1510 500 1530 {lab=rb3}
C {lab_pin.sym} 500 1530 0 1 {name=l96 lab=rb3}
N 500 1450 500 1430 {lab=rb4}
C {lab_pin.sym} 500 1430 0 1 {name=l97 lab=rb4}
N 480 1480 460 1480 {lab=vss}
C {lab_pin.sym} 460 1480 0 0 {name=l98 lab=vss}
T {Vbe over R3} 440 1542 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 1480 0 0 {name=R3b5 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 1510 940 1530 {lab=rb4}
C {lab_pin.sym} 940 1530 0 1 {name=l99 lab=rb4}
N 940 1450 940 1430 {lab=rb5}
C {lab_pin.sym} 940 1430 0 1 {name=l100 lab=rb5}
N 920 1480 900 1480 {lab=vss}
C {lab_pin.sym} 900 1480 0 0 {name=l101 lab=vss}
T {Vbe over R3} 880 1542 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 1480 0 0 {name=R3b6 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 1510 1380 1530 {lab=rb5}
C {lab_pin.sym} 1380 1530 0 1 {name=l102 lab=rb5}
N 1380 1450 1380 1430 {lab=rb6}
C {lab_pin.sym} 1380 1430 0 1 {name=l103 lab=rb6}
N 1360 1480 1340 1480 {lab=vss}
C {lab_pin.sym} 1340 1480 0 0 {name=l104 lab=vss}
T {Vbe over R3} 1320 1542 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 1680 0 0 {name=R3b7 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 1710 60 1730 {lab=rb6}
C {lab_pin.sym} 60 1730 0 1 {name=l105 lab=rb6}
N 60 1650 60 1630 {lab=rb7}
C {lab_pin.sym} 60 1630 0 1 {name=l106 lab=rb7}
N 40 1680 20 1680 {lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l107 lab=vss}
T {Vbe over R3} 0 1742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1680 0 0 {name=R3b8 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 1710 500 1730 {lab=rb7}
C {lab_pin.sym} 500 1730 0 1 {name=l108 lab=rb7}
N 500 1650 500 1630 {lab=rb8}
C {lab_pin.sym} 500 1630 0 1 {name=l109 lab=rb8}
N 480 1680 460 1680 {lab=vss}
C {lab_pin.sym} 460 1680 0 0 {name=l110 lab=vss}
T {Vbe over R3} 440 1742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 1680 0 0 {name=R3b9 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 1710 940 1730 {lab=rb8}
C {lab_pin.sym} 940 1730 0 1 {name=l111 lab=rb8}
N 940 1650 940 1630 {lab=rb9}
C {lab_pin.sym} 940 1630 0 1 {name=l112 lab=rb9}
N 920 1680 900 1680 {lab=vss}
C {lab_pin.sym} 900 1680 0 0 {name=l113 lab=vss}
T {Vbe over R3} 880 1742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 1680 0 0 {name=R3b10 L=55.25 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 1710 1380 1730 {lab=rb9}
C {lab_pin.sym} 1380 1730 0 1 {name=l114 lab=rb9}
N 1380 1650 1380 1630 {lab=vss}
C {lab_pin.sym} 1380 1630 0 1 {name=l115 lab=vss}
N 1360 1680 1340 1680 {lab=vss}
C {lab_pin.sym} 1340 1680 0 0 {name=l116 lab=vss}
T {Vbe over R3} 1320 1742 0 0 0.25 0.25 {layer=8}
T {error amplifier, nmos pair in weak inversion, inputs near Vbe} 1820 760 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 880 0 0 {name=NT W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 850 1960 830 {lab=tail}
C {lab_pin.sym} 1960 830 0 1 {name=l117 lab=tail}
N 1920 880 1900 880 {lab=nb}
C {lab_pin.sym} 1900 880 0 0 {name=l118 lab=nb}
N 1960 910 1960 930 {lab=vss}
C {lab_pin.sym} 1960 930 0 1 {name=l119 lab=vss}
N 1960 880 2060 880 {lab=vss}
C {lab_pin.sym} 2060 880 0 1 {name=l120 lab=vss}
T {tail 10 uA} 1880 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 880 0 0 {name=N1 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 850 2400 830 {lab=dl}
C {lab_pin.sym} 2400 830 0 1 {name=l121 lab=dl}
N 2360 880 2340 880 {lab=nb8}
C {lab_pin.sym} 2340 880 0 0 {name=l122 lab=nb8}
N 2400 910 2400 930 {lab=tail}
C {lab_pin.sym} 2400 930 0 1 {name=l123 lab=tail}
N 2400 880 2500 880 {lab=vss}
C {lab_pin.sym} 2500 880 0 1 {name=l124 lab=vss}
T {weak inversion pair, 640 um2: vbg moves 8.6 mV per mV of offset} 2320 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 880 0 0 {name=N2 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 850 2840 830 {lab=pg}
C {lab_pin.sym} 2840 830 0 1 {name=l125 lab=pg}
N 2800 880 2780 880 {lab=na}
C {lab_pin.sym} 2780 880 0 0 {name=l126 lab=na}
N 2840 910 2840 930 {lab=tail}
C {lab_pin.sym} 2840 930 0 1 {name=l127 lab=tail}
N 2840 880 2940 880 {lab=vss}
C {lab_pin.sym} 2940 880 0 1 {name=l128 lab=vss}
T {weak inversion pair, 640 um2: vbg moves 8.6 mV per mV of offset} 2760 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3260 880 0 0 {name=P1 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3280 910 3280 930 {lab=dl}
C {lab_pin.sym} 3280 930 0 1 {name=l129 lab=dl}
N 3240 880 3220 880 {lab=dl}
C {lab_pin.sym} 3220 880 0 0 {name=l130 lab=dl}
N 3280 850 3280 830 {lab=vdd}
C {lab_pin.sym} 3280 830 0 1 {name=l131 lab=vdd}
N 3280 880 3380 880 {lab=vdd}
C {lab_pin.sym} 3380 880 0 1 {name=l132 lab=vdd}
T {load 128 um2 at W/L 8, range at ss; more area put the dl pole near the crossover} 3200 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1080 0 0 {name=P2 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 1110 1960 1130 {lab=pg}
C {lab_pin.sym} 1960 1130 0 1 {name=l133 lab=pg}
N 1920 1080 1900 1080 {lab=dl}
C {lab_pin.sym} 1900 1080 0 0 {name=l134 lab=dl}
N 1960 1050 1960 1030 {lab=vdd}
C {lab_pin.sym} 1960 1030 0 1 {name=l135 lab=vdd}
N 1960 1080 2060 1080 {lab=vdd}
C {lab_pin.sym} 2060 1080 0 1 {name=l136 lab=vdd}
T {load 128 um2 at W/L 8, range at ss; more area put the dl pole near the crossover} 1880 1142 0 0 0.25 0.25 {layer=8}
T {PTAT core, delta Vbe of the 1 to 8 pair over one poly resistor, 5 uA a branch at 27 C} 3700 760 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 880 0 0 {name=QPA W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3840 910 3840 930 {lab=qa}
C {lab_pin.sym} 3840 930 0 1 {name=l137 lab=qa}
N 3800 880 3780 880 {lab=qg}
C {lab_pin.sym} 3780 880 0 0 {name=l138 lab=qg}
N 3840 850 3840 830 {lab=sqa}
C {lab_pin.sym} 3840 830 0 1 {name=l139 lab=sqa}
N 3840 880 3940 880 {lab=vdd}
C {lab_pin.sym} 3940 880 0 1 {name=l140 lab=vdd}
T {degenerated, 128 um2, half the np copy} 3760 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 880 0 0 {name=QPB W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4280 910 4280 930 {lab=qb}
C {lab_pin.sym} 4280 930 0 1 {name=l141 lab=qb}
N 4240 880 4220 880 {lab=qg}
C {lab_pin.sym} 4220 880 0 0 {name=l142 lab=qg}
N 4280 850 4280 830 {lab=sqb}
C {lab_pin.sym} 4280 830 0 1 {name=l143 lab=sqb}
N 4280 880 4380 880 {lab=vdd}
C {lab_pin.sym} 4380 880 0 1 {name=l144 lab=vdd}
T {degenerated, 128 um2, half the np copy} 4200 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 880 0 0 {name=QPNa W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4720 910 4720 930 {lab=np}
C {lab_pin.sym} 4720 930 0 1 {name=l145 lab=np}
N 4680 880 4660 880 {lab=qg}
C {lab_pin.sym} 4660 880 0 0 {name=l146 lab=qg}
N 4720 850 4720 830 {lab=sqna}
C {lab_pin.sym} 4720 830 0 1 {name=l147 lab=sqna}
N 4720 880 4820 880 {lab=vdd}
C {lab_pin.sym} 4820 880 0 1 {name=l148 lab=vdd}
T {np copy, one of two branch-sized halves} 4640 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5140 880 0 0 {name=QCP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 5140 850 5140 830 {lab=qg}
C {lab_pin.sym} 5140 830 0 1 {name=l149 lab=qg}
N 5140 910 5140 930 {lab=vdd}
C {lab_pin.sym} 5140 930 0 1 {name=l150 lab=vdd}
T {dominant pole, supply tracking} 5080 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3820 1080 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3840 1110 3840 1130 {lab=vss}
C {lab_pin.sym} 3840 1130 0 1 {name=l151 lab=vss}
N 3800 1080 3780 1080 {lab=vss}
C {lab_pin.sym} 3780 1080 0 0 {name=l152 lab=vss}
N 3840 1050 3840 1030 {lab=qa}
C {lab_pin.sym} 3840 1030 0 1 {name=l153 lab=qa}
T {unit emitter} 3760 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4260 1080 0 0 {name=Q4a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4280 1110 4280 1130 {lab=vss}
C {lab_pin.sym} 4280 1130 0 1 {name=l154 lab=vss}
N 4240 1080 4220 1080 {lab=vss}
C {lab_pin.sym} 4220 1080 0 0 {name=l155 lab=vss}
N 4280 1050 4280 1030 {lab=qe}
C {lab_pin.sym} 4280 1030 0 1 {name=l156 lab=qe}
T {ratio 8} 4200 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4700 1080 0 0 {name=Q4b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4720 1110 4720 1130 {lab=vss}
C {lab_pin.sym} 4720 1130 0 1 {name=l157 lab=vss}
N 4680 1080 4660 1080 {lab=vss}
C {lab_pin.sym} 4660 1080 0 0 {name=l158 lab=vss}
N 4720 1050 4720 1030 {lab=qe}
C {lab_pin.sym} 4720 1030 0 1 {name=l159 lab=qe}
T {ratio 8} 4640 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 5140 1080 0 0 {name=Q4c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 5160 1110 5160 1130 {lab=vss}
C {lab_pin.sym} 5160 1130 0 1 {name=l160 lab=vss}
N 5120 1080 5100 1080 {lab=vss}
C {lab_pin.sym} 5100 1080 0 0 {name=l161 lab=vss}
N 5160 1050 5160 1030 {lab=qe}
C {lab_pin.sym} 5160 1030 0 1 {name=l162 lab=qe}
T {ratio 8} 5080 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3820 1280 0 0 {name=Q4d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3840 1310 3840 1330 {lab=vss}
C {lab_pin.sym} 3840 1330 0 1 {name=l163 lab=vss}
N 3800 1280 3780 1280 {lab=vss}
C {lab_pin.sym} 3780 1280 0 0 {name=l164 lab=vss}
N 3840 1250 3840 1230 {lab=qe}
C {lab_pin.sym} 3840 1230 0 1 {name=l165 lab=qe}
T {ratio 8} 3760 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4260 1280 0 0 {name=Q4e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4280 1310 4280 1330 {lab=vss}
C {lab_pin.sym} 4280 1330 0 1 {name=l166 lab=vss}
N 4240 1280 4220 1280 {lab=vss}
C {lab_pin.sym} 4220 1280 0 0 {name=l167 lab=vss}
N 4280 1250 4280 1230 {lab=qe}
C {lab_pin.sym} 4280 1230 0 1 {name=l168 lab=qe}
T {ratio 8} 4200 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 4700 1280 0 0 {name=Q4f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4720 1310 4720 1330 {lab=vss}
C {lab_pin.sym} 4720 1330 0 1 {name=l169 lab=vss}
N 4680 1280 4660 1280 {lab=vss}
C {lab_pin.sym} 4660 1280 0 0 {name=l170 lab=vss}
N 4720 1250 4720 1230 {lab=qe}
C {lab_pin.sym} 4720 1230 0 1 {name=l171 lab=qe}
T {ratio 8} 4640 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 5140 1280 0 0 {name=Q4g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 5160 1310 5160 1330 {lab=vss}
C {lab_pin.sym} 5160 1330 0 1 {name=l172 lab=vss}
N 5120 1280 5100 1280 {lab=vss}
C {lab_pin.sym} 5100 1280 0 0 {name=l173 lab=vss}
N 5160 1250 5160 1230 {lab=qe}
C {lab_pin.sym} 5160 1230 0 1 {name=l174 lab=qe}
T {ratio 8} 5080 1342 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pnp_05v5.sym} 3820 1480 0 0 {name=Q4h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3840 1510 3840 1530 {lab=vss}
C {lab_pin.sym} 3840 1530 0 1 {name=l175 lab=vss}
N 3800 1480 3780 1480 {lab=vss}
C {lab_pin.sym} 3780 1480 0 0 {name=l176 lab=vss}
N 3840 1450 3840 1430 {lab=qe}
C {lab_pin.sym} 3840 1430 0 1 {name=l177 lab=qe}
T {ratio 8} 3760 1542 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 4260 1480 0 0 {name=RP L=45.86 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 4260 1510 4260 1530 {lab=qb}
C {lab_pin.sym} 4260 1530 0 1 {name=l178 lab=qb}
N 4260 1450 4260 1430 {lab=qe}
C {lab_pin.sym} 4260 1430 0 1 {name=l179 lab=qe}
N 4240 1480 4220 1480 {lab=vss}
C {lab_pin.sym} 4220 1480 0 0 {name=l180 lab=vss}
T {Vt ln8 over 10.6 kohm, np 10 uA at 27 C} 4200 1542 0 0 0.25 0.25 {layer=8}
T {PTAT error amplifier, same as the core's} -60 1920 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2040 0 0 {name=QNT W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 2010 80 1990 {lab=qt}
C {lab_pin.sym} 80 1990 0 1 {name=l181 lab=qt}
N 40 2040 20 2040 {lab=nb}
C {lab_pin.sym} 20 2040 0 0 {name=l182 lab=nb}
N 80 2070 80 2090 {lab=vss}
C {lab_pin.sym} 80 2090 0 1 {name=l183 lab=vss}
N 80 2040 180 2040 {lab=vss}
C {lab_pin.sym} 180 2040 0 1 {name=l184 lab=vss}
T {tail 5 uA} 0 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 2040 0 0 {name=QN1 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 2010 520 1990 {lab=qd}
C {lab_pin.sym} 520 1990 0 1 {name=l185 lab=qd}
N 480 2040 460 2040 {lab=qb}
C {lab_pin.sym} 460 2040 0 0 {name=l186 lab=qb}
N 520 2070 520 2090 {lab=qt}
C {lab_pin.sym} 520 2090 0 1 {name=l187 lab=qt}
N 520 2040 620 2040 {lab=vss}
C {lab_pin.sym} 620 2040 0 1 {name=l188 lab=vss}
T {weak inversion pair, 640 um2: the PTAT unit moves 1.9 % per mV of offset} 440 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 2040 0 0 {name=QN2 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 2010 960 1990 {lab=qg}
C {lab_pin.sym} 960 1990 0 1 {name=l189 lab=qg}
N 920 2040 900 2040 {lab=qa}
C {lab_pin.sym} 900 2040 0 0 {name=l190 lab=qa}
N 960 2070 960 2090 {lab=qt}
C {lab_pin.sym} 960 2090 0 1 {name=l191 lab=qt}
N 960 2040 1060 2040 {lab=vss}
C {lab_pin.sym} 1060 2040 0 1 {name=l192 lab=vss}
T {weak inversion pair, 640 um2: the PTAT unit moves 1.9 % per mV of offset} 880 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2040 0 0 {name=QL1 W=64 L=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd='0.14/64' nrs='0.14/64' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 2070 1400 2090 {lab=qd}
C {lab_pin.sym} 1400 2090 0 1 {name=l193 lab=qd}
N 1360 2040 1340 2040 {lab=qd}
C {lab_pin.sym} 1340 2040 0 0 {name=l194 lab=qd}
N 1400 2010 1400 1990 {lab=vdd}
C {lab_pin.sym} 1400 1990 0 1 {name=l195 lab=vdd}
N 1400 2040 1500 2040 {lab=vdd}
C {lab_pin.sym} 1500 2040 0 1 {name=l196 lab=vdd}
T {load 512 um2 at W/L 8, range at ss} 1320 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 60 2240 0 0 {name=QL2 W=64 L=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd='0.14/64' nrs='0.14/64' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 80 2270 80 2290 {lab=qg}
C {lab_pin.sym} 80 2290 0 1 {name=l197 lab=qg}
N 40 2240 20 2240 {lab=qd}
C {lab_pin.sym} 20 2240 0 0 {name=l198 lab=qd}
N 80 2210 80 2190 {lab=vdd}
C {lab_pin.sym} 80 2190 0 1 {name=l199 lab=vdd}
N 80 2240 180 2240 {lab=vdd}
C {lab_pin.sym} 180 2240 0 1 {name=l200 lab=vdd}
T {load 512 um2 at W/L 8, range at ss} 0 2302 0 0 0.25 0.25 {layer=8}
T {np diode at the unit size} 1820 1920 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2040 0 0 {name=NP W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 2010 1960 1990 {lab=np}
C {lab_pin.sym} 1960 1990 0 1 {name=l201 lab=np}
N 1920 2040 1900 2040 {lab=np}
C {lab_pin.sym} 1900 2040 0 0 {name=l202 lab=np}
N 1960 2070 1960 2090 {lab=vss}
C {lab_pin.sym} 1960 2090 0 1 {name=l203 lab=vss}
N 1960 2040 2060 2040 {lab=vss}
C {lab_pin.sym} 2060 2040 0 1 {name=l204 lab=vss}
T {unit diode, 10 uA PTAT} 1880 2102 0 0 0.25 0.25 {layer=8}
T {PTAT start-up, pulls qg low while np is low} 2380 1920 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2040 0 0 {name=QSP W=0.5 L=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd='0.14/0.5' nrs='0.14/0.5' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2520 2070 2520 2090 {lab=qx}
C {lab_pin.sym} 2520 2090 0 1 {name=l205 lab=qx}
N 2480 2040 2460 2040 {lab=vss}
C {lab_pin.sym} 2460 2040 0 0 {name=l206 lab=vss}
N 2520 2010 2520 1990 {lab=vdd}
C {lab_pin.sym} 2520 1990 0 1 {name=l207 lab=vdd}
N 2520 2040 2620 2040 {lab=vdd}
C {lab_pin.sym} 2620 2040 0 1 {name=l208 lab=vdd}
T {weak pull-up} 2440 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2040 0 0 {name=QSN W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2960 2010 2960 1990 {lab=qx}
C {lab_pin.sym} 2960 1990 0 1 {name=l209 lab=qx}
N 2920 2040 2900 2040 {lab=np}
C {lab_pin.sym} 2900 2040 0 0 {name=l210 lab=np}
N 2960 2070 2960 2090 {lab=vss}
C {lab_pin.sym} 2960 2090 0 1 {name=l211 lab=vss}
N 2960 2040 3060 2040 {lab=vss}
C {lab_pin.sym} 3060 2040 0 1 {name=l212 lab=vss}
T {off when np up} 2880 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3380 2040 0 0 {name=QSK W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3400 2010 3400 1990 {lab=qg}
C {lab_pin.sym} 3400 1990 0 1 {name=l213 lab=qg}
N 3360 2040 3340 2040 {lab=qx}
C {lab_pin.sym} 3340 2040 0 0 {name=l214 lab=qx}
N 3400 2070 3400 2090 {lab=vss}
C {lab_pin.sym} 3400 2090 0 1 {name=l215 lab=vss}
N 3400 2040 3500 2040 {lab=vss}
C {lab_pin.sym} 3500 2040 0 1 {name=l216 lab=vss}
T {start-up kick} 3320 2102 0 0 0.25 0.25 {layer=8}
T {nb diode} 3820 1920 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 2040 0 0 {name=ND W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3960 2010 3960 1990 {lab=nb}
C {lab_pin.sym} 3960 1990 0 1 {name=l217 lab=nb}
N 3920 2040 3900 2040 {lab=nb}
C {lab_pin.sym} 3900 2040 0 0 {name=l218 lab=nb}
N 3960 2070 3960 2090 {lab=vss}
C {lab_pin.sym} 3960 2090 0 1 {name=l219 lab=vss}
N 3960 2040 4060 2040 {lab=vss}
C {lab_pin.sym} 4060 2040 0 1 {name=l220 lab=vss}
T {unit diode} 3880 2102 0 0 0.25 0.25 {layer=8}
T {start-up, pulls pg low while vbg is low} 4380 1920 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2040 0 0 {name=SP W=0.5 L=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd='0.14/0.5' nrs='0.14/0.5' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 4520 2070 4520 2090 {lab=sx}
C {lab_pin.sym} 4520 2090 0 1 {name=l221 lab=sx}
N 4480 2040 4460 2040 {lab=vss}
C {lab_pin.sym} 4460 2040 0 0 {name=l222 lab=vss}
N 4520 2010 4520 1990 {lab=vdd}
C {lab_pin.sym} 4520 1990 0 1 {name=l223 lab=vdd}
N 4520 2040 4620 2040 {lab=vdd}
C {lab_pin.sym} 4620 2040 0 1 {name=l224 lab=vdd}
T {weak pull-up} 4440 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4940 2040 0 0 {name=SN W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4960 2010 4960 1990 {lab=sx}
C {lab_pin.sym} 4960 1990 0 1 {name=l225 lab=sx}
N 4920 2040 4900 2040 {lab=vbg}
C {lab_pin.sym} 4900 2040 0 0 {name=l226 lab=vbg}
N 4960 2070 4960 2090 {lab=vss}
C {lab_pin.sym} 4960 2090 0 1 {name=l227 lab=vss}
N 4960 2040 5060 2040 {lab=vss}
C {lab_pin.sym} 5060 2040 0 1 {name=l228 lab=vss}
T {off when vbg up} 4880 2102 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5380 2040 0 0 {name=SK W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5400 2010 5400 1990 {lab=pg}
C {lab_pin.sym} 5400 1990 0 1 {name=l229 lab=pg}
N 5360 2040 5340 2040 {lab=sx}
C {lab_pin.sym} 5340 2040 0 0 {name=l230 lab=sx}
N 5400 2070 5400 2090 {lab=vss}
C {lab_pin.sym} 5400 2090 0 1 {name=l231 lab=vss}
N 5400 2040 5500 2040 {lab=vss}
C {lab_pin.sym} 5500 2040 0 1 {name=l232 lab=vss}
T {start-up kick} 5320 2102 0 0 0.25 0.25 {layer=8}
T {output string, vbg 0.9 V, vpiv tap 0.81 V (9/10), ten units on 1.41 um wide poly} -60 2480 0 0 0.5 0.5 {}
T {The branch current is a bandgap voltage over poly, so vbg stays under 1 V for mirror headroom at 1.62 V.} -60 2514 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 2622 0 0 {name=S1 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 2652 60 2672 {lab=vbg}
C {lab_pin.sym} 60 2672 0 1 {name=l233 lab=vbg}
N 60 2592 60 2572 {lab=vpiv}
C {lab_pin.sym} 60 2572 0 1 {name=l234 lab=vpiv}
N 40 2622 20 2622 {lab=vss}
C {lab_pin.sym} 20 2622 0 0 {name=l235 lab=vss}
T {0.09 V step} 0 2684 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 2622 0 0 {name=S2 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 2652 500 2672 {lab=vpiv}
C {lab_pin.sym} 500 2672 0 1 {name=l236 lab=vpiv}
N 500 2592 500 2572 {lab=s1}
C {lab_pin.sym} 500 2572 0 1 {name=l237 lab=s1}
N 480 2622 460 2622 {lab=vss}
C {lab_pin.sym} 460 2622 0 0 {name=l238 lab=vss}
T {0.09 V step} 440 2684 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 2622 0 0 {name=S3 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 2652 940 2672 {lab=s1}
C {lab_pin.sym} 940 2672 0 1 {name=l239 lab=s1}
N 940 2592 940 2572 {lab=s2}
C {lab_pin.sym} 940 2572 0 1 {name=l240 lab=s2}
N 920 2622 900 2622 {lab=vss}
C {lab_pin.sym} 900 2622 0 0 {name=l241 lab=vss}
T {0.09 V step} 880 2684 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 2622 0 0 {name=S4 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 2652 1380 2672 {lab=s2}
C {lab_pin.sym} 1380 2672 0 1 {name=l242 lab=s2}
N 1380 2592 1380 2572 {lab=s3}
C {lab_pin.sym} 1380 2572 0 1 {name=l243 lab=s3}
N 1360 2622 1340 2622 {lab=vss}
C {lab_pin.sym} 1340 2622 0 0 {name=l244 lab=vss}
T {0.09 V step} 1320 2684 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 2822 0 0 {name=S5 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 2852 60 2872 {lab=s3}
C {lab_pin.sym} 60 2872 0 1 {name=l245 lab=s3}
N 60 2792 60 2772 {lab=s4}
C {lab_pin.sym} 60 2772 0 1 {name=l246 lab=s4}
N 40 2822 20 2822 {lab=vss}
C {lab_pin.sym} 20 2822 0 0 {name=l247 lab=vss}
T {0.09 V step} 0 2884 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 2822 0 0 {name=S6 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 2852 500 2872 {lab=s4}
C {lab_pin.sym} 500 2872 0 1 {name=l248 lab=s4}
N 500 2792 500 2772 {lab=s5}
C {lab_pin.sym} 500 2772 0 1 {name=l249 lab=s5}
N 480 2822 460 2822 {lab=vss}
C {lab_pin.sym} 460 2822 0 0 {name=l250 lab=vss}
T {0.09 V step} 440 2884 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 2822 0 0 {name=S7 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 940 2852 940 2872 {lab=s5}
C {lab_pin.sym} 940 2872 0 1 {name=l251 lab=s5}
N 940 2792 940 2772 {lab=s6}
C {lab_pin.sym} 940 2772 0 1 {name=l252 lab=s6}
N 920 2822 900 2822 {lab=vss}
C {lab_pin.sym} 900 2822 0 0 {name=l253 lab=vss}
T {0.09 V step} 880 2884 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1380 2822 0 0 {name=S8 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 1380 2852 1380 2872 {lab=s6}
C {lab_pin.sym} 1380 2872 0 1 {name=l254 lab=s6}
N 1380 2792 1380 2772 {lab=s7}
C {lab_pin.sym} 1380 2772 0 1 {name=l255 lab=s7}
N 1360 2822 1340 2822 {lab=vss}
C {lab_pin.sym} 1340 2822 0 0 {name=l256 lab=vss}
T {0.09 V step} 1320 2884 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 3022 0 0 {name=S9 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 60 3052 60 3072 {lab=s7}
C {lab_pin.sym} 60 3072 0 1 {name=l257 lab=s7}
N 60 2992 60 2972 {lab=s8}
C {lab_pin.sym} 60 2972 0 1 {name=l258 lab=s8}
N 40 3022 20 3022 {lab=vss}
C {lab_pin.sym} 20 3022 0 0 {name=l259 lab=vss}
T {0.09 V step} 0 3084 0 0 0.25 0.25 {layer=8}
T {vcm amplifier, gain 1.25 from vpiv (vcm 1.01 V), two stages, miller compensated with a nulling resistor} 1820 2480 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 2600 0 0 {name=BT W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 2570 1960 2550 {lab=btail}
C {lab_pin.sym} 1960 2550 0 1 {name=l260 lab=btail}
N 1920 2600 1900 2600 {lab=nb}
C {lab_pin.sym} 1900 2600 0 0 {name=l261 lab=nb}
N 1960 2630 1960 2650 {lab=vss}
C {lab_pin.sym} 1960 2650 0 1 {name=l262 lab=vss}
N 1960 2600 2060 2600 {lab=vss}
C {lab_pin.sym} 2060 2600 0 1 {name=l263 lab=vss}
T {tail 10 uA} 1880 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2600 0 0 {name=B1 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 2570 2400 2550 {lab=bdl}
C {lab_pin.sym} 2400 2550 0 1 {name=l264 lab=bdl}
N 2360 2600 2340 2600 {lab=bfb}
C {lab_pin.sym} 2340 2600 0 0 {name=l265 lab=bfb}
N 2400 2630 2400 2650 {lab=btail}
C {lab_pin.sym} 2400 2650 0 1 {name=l266 lab=btail}
N 2400 2600 2500 2600 {lab=vss}
C {lab_pin.sym} 2500 2600 0 1 {name=l267 lab=vss}
T {input pair} 2320 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2600 0 0 {name=B2 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 2570 2840 2550 {lab=bo}
C {lab_pin.sym} 2840 2550 0 1 {name=l268 lab=bo}
N 2800 2600 2780 2600 {lab=vpiv}
C {lab_pin.sym} 2780 2600 0 0 {name=l269 lab=vpiv}
N 2840 2630 2840 2650 {lab=btail}
C {lab_pin.sym} 2840 2650 0 1 {name=l270 lab=btail}
N 2840 2600 2940 2600 {lab=vss}
C {lab_pin.sym} 2940 2600 0 1 {name=l271 lab=vss}
T {input pair} 2760 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3260 2600 0 0 {name=B3 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3280 2630 3280 2650 {lab=bdl}
C {lab_pin.sym} 3280 2650 0 1 {name=l272 lab=bdl}
N 3240 2600 3220 2600 {lab=bdl}
C {lab_pin.sym} 3220 2600 0 0 {name=l273 lab=bdl}
N 3280 2570 3280 2550 {lab=vdd}
C {lab_pin.sym} 3280 2550 0 1 {name=l274 lab=vdd}
N 3280 2600 3380 2600 {lab=vdd}
C {lab_pin.sym} 3380 2600 0 1 {name=l275 lab=vdd}
T {load mirror} 3200 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1940 2800 0 0 {name=B4 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 2830 1960 2850 {lab=bo}
C {lab_pin.sym} 1960 2850 0 1 {name=l276 lab=bo}
N 1920 2800 1900 2800 {lab=bdl}
C {lab_pin.sym} 1900 2800 0 0 {name=l277 lab=bdl}
N 1960 2770 1960 2750 {lab=vdd}
C {lab_pin.sym} 1960 2750 0 1 {name=l278 lab=vdd}
N 1960 2800 2060 2800 {lab=vdd}
C {lab_pin.sym} 2060 2800 0 1 {name=l279 lab=vdd}
T {load mirror} 1880 2862 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2380 2800 0 0 {name=B5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2400 2830 2400 2850 {lab=vcm}
C {lab_pin.sym} 2400 2850 0 1 {name=l280 lab=vcm}
N 2360 2800 2340 2800 {lab=bo}
C {lab_pin.sym} 2340 2800 0 0 {name=l281 lab=bo}
N 2400 2770 2400 2750 {lab=vdd}
C {lab_pin.sym} 2400 2750 0 1 {name=l282 lab=vdd}
N 2400 2800 2500 2800 {lab=vdd}
C {lab_pin.sym} 2500 2800 0 1 {name=l283 lab=vdd}
T {output source} 2320 2862 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2800 0 0 {name=B6 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2840 2770 2840 2750 {lab=vcm}
C {lab_pin.sym} 2840 2750 0 1 {name=l284 lab=vcm}
N 2800 2800 2780 2800 {lab=nb}
C {lab_pin.sym} 2780 2800 0 0 {name=l285 lab=nb}
N 2840 2830 2840 2850 {lab=vss}
C {lab_pin.sym} 2840 2850 0 1 {name=l286 lab=vss}
N 2840 2800 2940 2800 {lab=vss}
C {lab_pin.sym} 2940 2800 0 1 {name=l287 lab=vss}
T {sink 10 uA} 2760 2862 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 2800 0 0 {name=BC W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3260 2770 3260 2750 {lab=bz}
C {lab_pin.sym} 3260 2750 0 1 {name=l288 lab=bz}
N 3260 2830 3260 2850 {lab=vcm}
C {lab_pin.sym} 3260 2850 0 1 {name=l289 lab=vcm}
T {miller compensation} 3200 2862 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 2800 0 0 {name=BZ L=12 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3700 2830 3700 2850 {lab=bo}
C {lab_pin.sym} 3700 2850 0 1 {name=l305 lab=bo}
N 3700 2770 3700 2750 {lab=bz}
C {lab_pin.sym} 3700 2750 0 1 {name=l306 lab=bz}
N 3680 2800 3660 2800 {lab=vss}
C {lab_pin.sym} 3660 2800 0 0 {name=l307 lab=vss}
T {nulling resistor, 12.9 kohm against 1/gm of 5.4 kohm in B5 at 27 C,
puts the Miller zero in the left half plane near the output pole} 3640 2862 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 3000 0 0 {name=F1 L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 3030 1940 3050 {lab=vcm}
C {lab_pin.sym} 1940 3050 0 1 {name=l290 lab=vcm}
N 1940 2970 1940 2950 {lab=bfb}
C {lab_pin.sym} 1940 2950 0 1 {name=l291 lab=bfb}
N 1920 3000 1900 3000 {lab=vss}
C {lab_pin.sym} 1900 3000 0 0 {name=l292 lab=vss}
T {gain 1.25} 1880 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 3000 0 0 {name=F2 L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 3030 2380 3050 {lab=bfb}
C {lab_pin.sym} 2380 3050 0 1 {name=l293 lab=bfb}
N 2380 2970 2380 2950 {lab=f1}
C {lab_pin.sym} 2380 2950 0 1 {name=l294 lab=f1}
N 2360 3000 2340 3000 {lab=vss}
C {lab_pin.sym} 2340 3000 0 0 {name=l295 lab=vss}
T {gain 1.25} 2320 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 3000 0 0 {name=F3 L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 3030 2820 3050 {lab=f1}
C {lab_pin.sym} 2820 3050 0 1 {name=l296 lab=f1}
N 2820 2970 2820 2950 {lab=f2}
C {lab_pin.sym} 2820 2950 0 1 {name=l297 lab=f2}
N 2800 3000 2780 3000 {lab=vss}
C {lab_pin.sym} 2780 3000 0 0 {name=l298 lab=vss}
T {gain 1.25} 2760 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 3000 0 0 {name=F4 L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 3030 3260 3050 {lab=f2}
C {lab_pin.sym} 3260 3050 0 1 {name=l299 lab=f2}
N 3260 2970 3260 2950 {lab=f3}
C {lab_pin.sym} 3260 2950 0 1 {name=l300 lab=f3}
N 3240 3000 3220 3000 {lab=vss}
C {lab_pin.sym} 3220 3000 0 0 {name=l301 lab=vss}
T {gain 1.25} 3200 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 3200 0 0 {name=F5 L=20 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 3230 1940 3250 {lab=f3}
C {lab_pin.sym} 1940 3250 0 1 {name=l302 lab=f3}
N 1940 3170 1940 3150 {lab=vss}
C {lab_pin.sym} 1940 3150 0 1 {name=l303 lab=vss}
N 1920 3200 1900 3200 {lab=vss}
C {lab_pin.sym} 1900 3200 0 0 {name=l304 lab=vss}
T {gain 1.25} 1880 3262 0 0 0.25 0.25 {layer=8}
T {mirror degeneration, 19 kohm on 2.85 um poly (480 um2, 0.09 % matching): the copies' offset falls by 1 + gm R, about 3.7} -60 -330 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 -180 0 0 {name=RDA L=168 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 60 -210 60 -230 {lab=vdd}
C {lab_pin.sym} 60 -230 0 1 {name=l308 lab=vdd}
N 60 -150 60 -130 {lab=sa}
C {lab_pin.sym} 60 -130 0 1 {name=l309 lab=sa}
N 40 -180 20 -180 {lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -180 0 0 {name=RDB L=168 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 500 -210 500 -230 {lab=vdd}
C {lab_pin.sym} 500 -230 0 1 {name=l311 lab=vdd}
N 500 -150 500 -130 {lab=sb}
C {lab_pin.sym} 500 -130 0 1 {name=l312 lab=sb}
N 480 -180 460 -180 {lab=vss}
C {lab_pin.sym} 460 -180 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 940 -180 0 0 {name=RDC L=168 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 940 -210 940 -230 {lab=vdd}
C {lab_pin.sym} 940 -230 0 1 {name=l314 lab=vdd}
N 940 -150 940 -130 {lab=sc}
C {lab_pin.sym} 940 -130 0 1 {name=l315 lab=sc}
N 920 -180 900 -180 {lab=vss}
C {lab_pin.sym} 900 -180 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1380 -180 0 0 {name=RDD L=168 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 1380 -210 1380 -230 {lab=vdd}
C {lab_pin.sym} 1380 -230 0 1 {name=l317 lab=vdd}
N 1380 -150 1380 -130 {lab=sd}
C {lab_pin.sym} 1380 -130 0 1 {name=l318 lab=sd}
N 1360 -180 1340 -180 {lab=vss}
C {lab_pin.sym} 1340 -180 0 0 {name=l319 lab=vss}
T {PTAT core degeneration, 38 kohm on 2.85 um poly at 5 uA, and the second half of the np copy: the PTAT unit sets every tap and stage gain, so its copies get the core's treatment} 1760 -330 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1820 -180 0 0 {name=RDQA L=336 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 1820 -210 1820 -230 {lab=vdd}
C {lab_pin.sym} 1820 -230 0 1 {name=l320 lab=vdd}
N 1820 -150 1820 -130 {lab=sqa}
C {lab_pin.sym} 1820 -130 0 1 {name=l321 lab=sqa}
N 1800 -180 1780 -180 {lab=vss}
C {lab_pin.sym} 1780 -180 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2260 -180 0 0 {name=RDQB L=336 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 2260 -210 2260 -230 {lab=vdd}
C {lab_pin.sym} 2260 -230 0 1 {name=l323 lab=vdd}
N 2260 -150 2260 -130 {lab=sqb}
C {lab_pin.sym} 2260 -130 0 1 {name=l324 lab=sqb}
N 2240 -180 2220 -180 {lab=vss}
C {lab_pin.sym} 2220 -180 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2700 -180 0 0 {name=RDQNa L=336 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 2700 -210 2700 -230 {lab=vdd}
C {lab_pin.sym} 2700 -230 0 1 {name=l326 lab=vdd}
N 2700 -150 2700 -130 {lab=sqna}
C {lab_pin.sym} 2700 -130 0 1 {name=l327 lab=sqna}
N 2680 -180 2660 -180 {lab=vss}
C {lab_pin.sym} 2660 -180 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 3140 -180 0 0 {name=RDQNb L=336 model=res_high_po_2p85 mult=1 spiceprefix=X}
N 3140 -210 3140 -230 {lab=vdd}
C {lab_pin.sym} 3140 -230 0 1 {name=l329 lab=vdd}
N 3140 -150 3140 -130 {lab=sqnb}
C {lab_pin.sym} 3140 -130 0 1 {name=l330 lab=sqnb}
N 3120 -180 3100 -180 {lab=vss}
C {lab_pin.sym} 3100 -180 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -180 0 0 {name=QPNb W=16 L=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3600 -150 3600 -130 {lab=np}
C {lab_pin.sym} 3600 -130 0 1 {name=l332 lab=np}
N 3560 -180 3540 -180 {lab=qg}
C {lab_pin.sym} 3540 -180 0 0 {name=l333 lab=qg}
N 3600 -210 3600 -230 {lab=sqnb}
C {lab_pin.sym} 3600 -230 0 1 {name=l334 lab=sqnb}
N 3600 -180 3700 -180 {lab=vdd}
C {lab_pin.sym} 3700 -180 0 1 {name=l335 lab=vdd}
T {np copy, second half} 3520 -118 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 3022 0 0 {name=S10 L=38.94 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 500 2992 500 2972 {lab=s8}
C {lab_pin.sym} 500 2972 0 1 {name=l336 lab=s8}
N 500 3052 500 3072 {lab=vss}
C {lab_pin.sym} 500 3072 0 1 {name=l337 lab=vss}
N 480 3022 460 3022 {lab=vss}
C {lab_pin.sym} 460 3022 0 0 {name=l338 lab=vss}
T {tenth unit: vpiv at 9/10 of vbg centres the gain law in the window} 440 3084 0 0 0.25 0.25 {layer=8}
