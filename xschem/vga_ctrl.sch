v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Control voltage to differential vcp/vcn about the pivot, PTAT gain} -400 -460 0 0 0.6 0.6 {}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=vc}
C {iopin.sym} -360 120 0 0 {name=p4 lab=vpiv}
C {iopin.sym} -360 160 0 0 {name=p5 lab=nb}
C {iopin.sym} -360 200 0 0 {name=p6 lab=pb}
C {iopin.sym} -360 240 0 0 {name=p7 lab=np}
C {iopin.sym} -360 280 0 0 {name=p8 lab=vcp}
C {iopin.sym} -360 320 0 0 {name=p9 lab=vcn}
T {input resistor, 88.8 kohm} -60 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 120 0 0 {name=RI1 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 150 60 170 {lab=vc}
C {lab_pin.sym} 60 170 0 1 {name=l1 lab=vc}
N 60 90 60 70 {lab=ri1}
C {lab_pin.sym} 60 70 0 1 {name=l2 lab=ri1}
N 40 120 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 120 0 0 {name=RI2 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 150 500 170 {lab=ri1}
C {lab_pin.sym} 500 170 0 1 {name=l4 lab=ri1}
N 500 90 500 70 {lab=ri2}
C {lab_pin.sym} 500 70 0 1 {name=l5 lab=ri2}
N 480 120 460 120 {lab=vss}
C {lab_pin.sym} 460 120 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 120 0 0 {name=RI3 L=17.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 150 940 170 {lab=ri2}
C {lab_pin.sym} 940 170 0 1 {name=l7 lab=ri2}
N 940 90 940 70 {lab=sum}
C {lab_pin.sym} 940 70 0 1 {name=l8 lab=sum}
N 920 120 900 120 {lab=vss}
C {lab_pin.sym} 900 120 0 0 {name=l9 lab=vss}
T {amplifier holding sum at the pivot, lvt pair for tail headroom at 0.8 V} 1380 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MT W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 90 1520 70 {lab=tail}
C {lab_pin.sym} 1520 70 0 1 {name=l10 lab=tail}
N 1480 120 1460 120 {lab=nb}
C {lab_pin.sym} 1460 120 0 0 {name=l11 lab=nb}
N 1520 150 1520 170 {lab=vss}
C {lab_pin.sym} 1520 170 0 1 {name=l12 lab=vss}
N 1520 120 1620 120 {lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l13 lab=vss}
T {tail about 1.2 uA, low gm against the zero resistor} 1440 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 120 0 0 {name=M1 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1960 90 1960 70 {lab=d1}
C {lab_pin.sym} 1960 70 0 1 {name=l14 lab=d1}
N 1920 120 1900 120 {lab=sum}
C {lab_pin.sym} 1900 120 0 0 {name=l15 lab=sum}
N 1960 150 1960 170 {lab=tail}
C {lab_pin.sym} 1960 170 0 1 {name=l16 lab=tail}
N 1960 120 2060 120 {lab=vss}
C {lab_pin.sym} 2060 120 0 1 {name=l17 lab=vss}
T {non-inverting side} 1880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 120 0 0 {name=M2 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 90 2400 70 {lab=va}
C {lab_pin.sym} 2400 70 0 1 {name=l18 lab=va}
N 2360 120 2340 120 {lab=vpiv}
C {lab_pin.sym} 2340 120 0 0 {name=l19 lab=vpiv}
N 2400 150 2400 170 {lab=tail}
C {lab_pin.sym} 2400 170 0 1 {name=l20 lab=tail}
N 2400 120 2500 120 {lab=vss}
C {lab_pin.sym} 2500 120 0 1 {name=l21 lab=vss}
T {inverting side} 2320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 120 0 0 {name=M3 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2840 150 2840 170 {lab=d1}
C {lab_pin.sym} 2840 170 0 1 {name=l22 lab=d1}
N 2800 120 2780 120 {lab=d1}
C {lab_pin.sym} 2780 120 0 0 {name=l23 lab=d1}
N 2840 90 2840 70 {lab=vdd}
C {lab_pin.sym} 2840 70 0 1 {name=l24 lab=vdd}
N 2840 120 2940 120 {lab=vdd}
C {lab_pin.sym} 2940 120 0 1 {name=l25 lab=vdd}
T {mirror load} 2760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 320 0 0 {name=M4 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1520 350 1520 370 {lab=va}
C {lab_pin.sym} 1520 370 0 1 {name=l26 lab=va}
N 1480 320 1460 320 {lab=d1}
C {lab_pin.sym} 1460 320 0 0 {name=l27 lab=d1}
N 1520 290 1520 270 {lab=vdd}
C {lab_pin.sym} 1520 270 0 1 {name=l28 lab=vdd}
N 1520 320 1620 320 {lab=vdd}
C {lab_pin.sym} 1620 320 0 1 {name=l29 lab=vdd}
T {mirror load} 1440 382 0 0 0.25 0.25 {layer=8}
T {Miller compensation around the input pair of the gain cell} 3260 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3380 120 0 0 {name=RZ L=9.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3380 150 3380 170 {lab=va}
C {lab_pin.sym} 3380 170 0 1 {name=l30 lab=va}
N 3380 90 3380 70 {lab=cz}
C {lab_pin.sym} 3380 70 0 1 {name=l31 lab=cz}
N 3360 120 3340 120 {lab=vss}
C {lab_pin.sym} 3340 120 0 0 {name=l32 lab=vss}
T {zero near gm of the pair} 3320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3820 120 0 0 {name=CC W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3820 90 3820 70 {lab=cz}
C {lab_pin.sym} 3820 70 0 1 {name=l33 lab=cz}
N 3820 150 3820 170 {lab=sum}
C {lab_pin.sym} 3820 170 0 1 {name=l34 lab=sum}
T {about 2 pF} 3760 182 0 0 0.25 0.25 {layer=8}
T {pair and cascode references, a flat 2.5 uA down a chain} 4260 0 0 0 0.5 0.5 {}
T {The chain holds the tails at about 0.45 V and every pair drain about 0.2 V above its source.} 4260 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4380 142 0 0 {name=BR W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4400 112 4400 92 {lab=bp}
C {lab_pin.sym} 4400 92 0 1 {name=l35 lab=bp}
N 4360 142 4340 142 {lab=nb}
C {lab_pin.sym} 4340 142 0 0 {name=l36 lab=nb}
N 4400 172 4400 192 {lab=vss}
C {lab_pin.sym} 4400 192 0 1 {name=l37 lab=vss}
N 4400 142 4500 142 {lab=vss}
C {lab_pin.sym} 4500 142 0 1 {name=l38 lab=vss}
T {about 2.5 uA from nb} 4320 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4820 142 0 0 {name=BP W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4840 172 4840 192 {lab=bp}
C {lab_pin.sym} 4840 192 0 1 {name=l39 lab=bp}
N 4800 142 4780 142 {lab=bp}
C {lab_pin.sym} 4780 142 0 0 {name=l40 lab=bp}
N 4840 112 4840 92 {lab=vdd}
C {lab_pin.sym} 4840 92 0 1 {name=l41 lab=vdd}
N 4840 142 4940 142 {lab=vdd}
C {lab_pin.sym} 4940 142 0 1 {name=l42 lab=vdd}
T {reference diode} 4760 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5260 142 0 0 {name=BC W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 5280 172 5280 192 {lab=vk}
C {lab_pin.sym} 5280 192 0 1 {name=l43 lab=vk}
N 5240 142 5220 142 {lab=bp}
C {lab_pin.sym} 5220 142 0 0 {name=l44 lab=bp}
N 5280 112 5280 92 {lab=vdd}
C {lab_pin.sym} 5280 92 0 1 {name=l45 lab=vdd}
N 5280 142 5380 142 {lab=vdd}
C {lab_pin.sym} 5380 142 0 1 {name=l46 lab=vdd}
T {chain source} 5200 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 5700 142 0 0 {name=RS L=81.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 5700 172 5700 192 {lab=vk}
C {lab_pin.sym} 5700 192 0 1 {name=l47 lab=vk}
N 5700 112 5700 92 {lab=vb}
C {lab_pin.sym} 5700 92 0 1 {name=l48 lab=vb}
N 5680 142 5660 142 {lab=vss}
C {lab_pin.sym} 5660 142 0 0 {name=l49 lab=vss}
T {0.2 V, pair drain over source} 5640 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 342 0 0 {name=BD W=60 L=1 nf=6 ad=8.7 as=10.15 pd=64.16 ps=74.74 nrd='0.14/60' nrs='0.14/60' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4400 312 4400 292 {lab=vb}
C {lab_pin.sym} 4400 292 0 1 {name=l50 lab=vb}
N 4360 342 4340 342 {lab=vb}
C {lab_pin.sym} 4340 342 0 0 {name=l51 lab=vb}
N 4400 372 4400 392 {lab=ys}
C {lab_pin.sym} 4400 392 0 1 {name=l52 lab=ys}
N 4400 342 4500 342 {lab=vss}
C {lab_pin.sym} 4500 342 0 1 {name=l53 lab=vss}
T {pair density at half the current} 4320 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4820 342 0 0 {name=RB1 L=92.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4820 372 4820 392 {lab=ys}
C {lab_pin.sym} 4820 392 0 1 {name=l54 lab=ys}
N 4820 312 4820 292 {lab=rb}
C {lab_pin.sym} 4820 292 0 1 {name=l55 lab=rb}
N 4800 342 4780 342 {lab=vss}
C {lab_pin.sym} 4780 342 0 0 {name=l56 lab=vss}
T {0.45 V, tail headroom} 4760 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 5260 342 0 0 {name=RB2 L=92.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 5260 372 5260 392 {lab=rb}
C {lab_pin.sym} 5260 392 0 1 {name=l57 lab=rb}
N 5260 312 5260 292 {lab=vss}
C {lab_pin.sym} 5260 292 0 1 {name=l58 lab=vss}
N 5240 342 5220 342 {lab=vss}
C {lab_pin.sym} 5220 342 0 0 {name=l59 lab=vss}
T {0.45 V, tail headroom} 5200 404 0 0 0.25 0.25 {layer=8}
T {gain cell input pair, flat tail, mirror load takes the input current} -60 582 0 0 0.5 0.5 {}
T {Cascodes hold both drains at the same voltage, since drain-induced shifts of a few mV
in the pair would offset the gain law by several dB over the corners.} -60 616 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 60 746 0 0 {name=QT W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 716 80 696 {lab=qt}
C {lab_pin.sym} 80 696 0 1 {name=l60 lab=qt}
N 40 746 20 746 {lab=nb}
C {lab_pin.sym} 20 746 0 0 {name=l61 lab=nb}
N 80 776 80 796 {lab=vss}
C {lab_pin.sym} 80 796 0 1 {name=l62 lab=vss}
N 80 746 180 746 {lab=vss}
C {lab_pin.sym} 180 746 0 1 {name=l63 lab=vss}
T {flat 10 uA} 0 808 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 746 0 0 {name=QA W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 nrd='0.14/120' nrs='0.14/120' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 716 520 696 {lab=ka}
C {lab_pin.sym} 520 696 0 1 {name=l64 lab=ka}
N 480 746 460 746 {lab=va}
C {lab_pin.sym} 460 746 0 0 {name=l65 lab=va}
N 520 776 520 796 {lab=qt}
C {lab_pin.sym} 520 796 0 1 {name=l66 lab=qt}
N 520 746 620 746 {lab=vss}
C {lab_pin.sym} 620 746 0 1 {name=l67 lab=vss}
T {weak inversion} 440 808 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 746 0 0 {name=QB W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 nrd='0.14/120' nrs='0.14/120' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 960 716 960 696 {lab=kb}
C {lab_pin.sym} 960 696 0 1 {name=l68 lab=kb}
N 920 746 900 746 {lab=vb}
C {lab_pin.sym} 900 746 0 0 {name=l69 lab=vb}
N 960 776 960 796 {lab=qt}
C {lab_pin.sym} 960 796 0 1 {name=l70 lab=qt}
N 960 746 1060 746 {lab=vss}
C {lab_pin.sym} 1060 746 0 1 {name=l71 lab=vss}
T {weak inversion} 880 808 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 746 0 0 {name=KA W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1400 716 1400 696 {lab=sum}
C {lab_pin.sym} 1400 696 0 1 {name=l72 lab=sum}
N 1360 746 1340 746 {lab=vk}
C {lab_pin.sym} 1340 746 0 0 {name=l73 lab=vk}
N 1400 776 1400 796 {lab=ka}
C {lab_pin.sym} 1400 796 0 1 {name=l74 lab=ka}
N 1400 746 1500 746 {lab=vss}
C {lab_pin.sym} 1500 746 0 1 {name=l75 lab=vss}
T {cascode} 1320 808 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 946 0 0 {name=KB W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 80 916 80 896 {lab=qb}
C {lab_pin.sym} 80 896 0 1 {name=l76 lab=qb}
N 40 946 20 946 {lab=vk}
C {lab_pin.sym} 20 946 0 0 {name=l77 lab=vk}
N 80 976 80 996 {lab=kb}
C {lab_pin.sym} 80 996 0 1 {name=l78 lab=kb}
N 80 946 180 946 {lab=vss}
C {lab_pin.sym} 180 946 0 1 {name=l79 lab=vss}
T {cascode} 0 1008 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 946 0 0 {name=QL1 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 976 520 996 {lab=qb}
C {lab_pin.sym} 520 996 0 1 {name=l80 lab=qb}
N 480 946 460 946 {lab=qb}
C {lab_pin.sym} 460 946 0 0 {name=l81 lab=qb}
N 520 916 520 896 {lab=vdd}
C {lab_pin.sym} 520 896 0 1 {name=l82 lab=vdd}
N 520 946 620 946 {lab=vdd}
C {lab_pin.sym} 620 946 0 1 {name=l83 lab=vdd}
T {mirror load} 440 1008 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 946 0 0 {name=QL2 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 976 960 996 {lab=sum}
C {lab_pin.sym} 960 996 0 1 {name=l84 lab=sum}
N 920 946 900 946 {lab=qb}
C {lab_pin.sym} 900 946 0 0 {name=l85 lab=qb}
N 960 916 960 896 {lab=vdd}
C {lab_pin.sym} 960 896 0 1 {name=l86 lab=vdd}
N 960 946 1060 946 {lab=vdd}
C {lab_pin.sym} 1060 946 0 1 {name=l87 lab=vdd}
T {mirror load} 880 1008 0 0 0.25 0.25 {layer=8}
T {gain cell output pair, PTAT tail, current gain Iptat over Iflat} 1820 582 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 702 0 0 {name=PT W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 672 1960 652 {lab=pt}
C {lab_pin.sym} 1960 652 0 1 {name=l88 lab=pt}
N 1920 702 1900 702 {lab=np}
C {lab_pin.sym} 1900 702 0 0 {name=l89 lab=np}
N 1960 732 1960 752 {lab=vss}
C {lab_pin.sym} 1960 752 0 1 {name=l90 lab=vss}
N 1960 702 2060 702 {lab=vss}
C {lab_pin.sym} 2060 702 0 1 {name=l91 lab=vss}
T {PTAT 10 uA} 1880 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 702 0 0 {name=QC W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 nrd='0.14/120' nrs='0.14/120' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 672 2400 652 {lab=kc}
C {lab_pin.sym} 2400 652 0 1 {name=l92 lab=kc}
N 2360 702 2340 702 {lab=va}
C {lab_pin.sym} 2340 702 0 0 {name=l93 lab=va}
N 2400 732 2400 752 {lab=pt}
C {lab_pin.sym} 2400 752 0 1 {name=l94 lab=pt}
N 2400 702 2500 702 {lab=vss}
C {lab_pin.sym} 2500 702 0 1 {name=l95 lab=vss}
T {matches the input pair} 2320 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 702 0 0 {name=QD W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 nrd='0.14/120' nrs='0.14/120' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2840 672 2840 652 {lab=kd}
C {lab_pin.sym} 2840 652 0 1 {name=l96 lab=kd}
N 2800 702 2780 702 {lab=vb}
C {lab_pin.sym} 2780 702 0 0 {name=l97 lab=vb}
N 2840 732 2840 752 {lab=pt}
C {lab_pin.sym} 2840 752 0 1 {name=l98 lab=pt}
N 2840 702 2940 702 {lab=vss}
C {lab_pin.sym} 2940 702 0 1 {name=l99 lab=vss}
T {matches the input pair} 2760 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 702 0 0 {name=KC W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3280 672 3280 652 {lab=vcn}
C {lab_pin.sym} 3280 652 0 1 {name=l100 lab=vcn}
N 3240 702 3220 702 {lab=vk}
C {lab_pin.sym} 3220 702 0 0 {name=l101 lab=vk}
N 3280 732 3280 752 {lab=kc}
C {lab_pin.sym} 3280 752 0 1 {name=l102 lab=kc}
N 3280 702 3380 702 {lab=vss}
C {lab_pin.sym} 3380 702 0 1 {name=l103 lab=vss}
T {cascode} 3200 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 902 0 0 {name=KE W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1960 872 1960 852 {lab=vcp}
C {lab_pin.sym} 1960 852 0 1 {name=l104 lab=vcp}
N 1920 902 1900 902 {lab=vk}
C {lab_pin.sym} 1900 902 0 0 {name=l105 lab=vk}
N 1960 932 1960 952 {lab=kd}
C {lab_pin.sym} 1960 952 0 1 {name=l106 lab=kd}
N 1960 902 2060 902 {lab=vss}
C {lab_pin.sym} 2060 902 0 1 {name=l107 lab=vss}
T {cascode} 1880 964 0 0 0.25 0.25 {layer=8}
T {loads, 71 kohm a side, joined at the common-mode sense point} 3700 582 0 0 0.5 0.5 {}
T {The PMOS sources carry the bias current, so the loads carry only the signal and vcp, vcn sit
at 1.08 to 1.21 V over supply and temperature instead of a PTAT drop below vdd.} 3700 616 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 3820 746 0 0 {name=RP1 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3820 776 3820 796 {lab=cm}
C {lab_pin.sym} 3820 796 0 1 {name=l108 lab=cm}
N 3820 716 3820 696 {lab=rp}
C {lab_pin.sym} 3820 696 0 1 {name=l109 lab=rp}
N 3800 746 3780 746 {lab=vss}
C {lab_pin.sym} 3780 746 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4260 746 0 0 {name=RP2 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4260 776 4260 796 {lab=rp}
C {lab_pin.sym} 4260 796 0 1 {name=l111 lab=rp}
N 4260 716 4260 696 {lab=vcp}
C {lab_pin.sym} 4260 696 0 1 {name=l112 lab=vcp}
N 4240 746 4220 746 {lab=vss}
C {lab_pin.sym} 4220 746 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 746 0 0 {name=RN1 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4700 776 4700 796 {lab=cm}
C {lab_pin.sym} 4700 796 0 1 {name=l114 lab=cm}
N 4700 716 4700 696 {lab=rn}
C {lab_pin.sym} 4700 696 0 1 {name=l115 lab=rn}
N 4680 746 4660 746 {lab=vss}
C {lab_pin.sym} 4660 746 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5140 746 0 0 {name=RN2 L=35.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 5140 776 5140 796 {lab=rn}
C {lab_pin.sym} 5140 796 0 1 {name=l117 lab=rn}
N 5140 716 5140 696 {lab=vcn}
C {lab_pin.sym} 5140 696 0 1 {name=l118 lab=vcn}
N 5120 746 5100 746 {lab=vss}
C {lab_pin.sym} 5100 746 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 946 0 0 {name=SP W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.3 ps=122.9 nrd='0.14/96' nrs='0.14/96' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3840 976 3840 996 {lab=vcp}
C {lab_pin.sym} 3840 996 0 1 {name=l120 lab=vcp}
N 3800 946 3780 946 {lab=cg}
C {lab_pin.sym} 3780 946 0 0 {name=l121 lab=cg}
N 3840 916 3840 896 {lab=vdd}
C {lab_pin.sym} 3840 896 0 1 {name=l122 lab=vdd}
N 3840 946 3940 946 {lab=vdd}
C {lab_pin.sym} 3940 946 0 1 {name=l123 lab=vdd}
T {side source, long for output resistance} 3760 1008 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4260 946 0 0 {name=SN W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.3 ps=122.9 nrd='0.14/96' nrs='0.14/96' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4280 976 4280 996 {lab=vcn}
C {lab_pin.sym} 4280 996 0 1 {name=l124 lab=vcn}
N 4240 946 4220 946 {lab=cg}
C {lab_pin.sym} 4220 946 0 0 {name=l125 lab=cg}
N 4280 916 4280 896 {lab=vdd}
C {lab_pin.sym} 4280 896 0 1 {name=l126 lab=vdd}
N 4280 946 4380 946 {lab=vdd}
C {lab_pin.sym} 4380 946 0 1 {name=l127 lab=vdd}
T {side source, long for output resistance} 4200 1008 0 0 0.25 0.25 {layer=8}
T {common-mode loop, cm divided onto vpiv} -60 1186 0 0 0.5 0.5 {}
T {The degenerated pair keeps the loop gain near 12 dB, so the cg pole of the large sources
stays above the crossover that XCM sets.} -60 1220 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1350 0 0 {name=CD1 L=64.8 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 1380 60 1400 {lab=cm}
C {lab_pin.sym} 60 1400 0 1 {name=l128 lab=cm}
N 60 1320 60 1300 {lab=cx}
C {lab_pin.sym} 60 1300 0 1 {name=l129 lab=cx}
N 40 1350 20 1350 {lab=vss}
C {lab_pin.sym} 20 1350 0 0 {name=l130 lab=vss}
T {cm 0.98 V at balance} 0 1412 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1350 0 0 {name=CD2 L=146 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 1380 500 1400 {lab=cx}
C {lab_pin.sym} 500 1400 0 1 {name=l131 lab=cx}
N 500 1320 500 1300 {lab=cd}
C {lab_pin.sym} 500 1300 0 1 {name=l132 lab=cd}
N 480 1350 460 1350 {lab=vss}
C {lab_pin.sym} 460 1350 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1350 0 0 {name=CD3 L=146 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 1380 940 1400 {lab=cd}
C {lab_pin.sym} 940 1400 0 1 {name=l134 lab=cd}
N 940 1320 940 1300 {lab=vss}
C {lab_pin.sym} 940 1300 0 1 {name=l135 lab=vss}
N 920 1350 900 1350 {lab=vss}
C {lab_pin.sym} 900 1350 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1350 0 0 {name=CM W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 1320 1380 1300 {lab=cm}
C {lab_pin.sym} 1380 1300 0 1 {name=l137 lab=cm}
N 1380 1380 1380 1400 {lab=vss}
C {lab_pin.sym} 1380 1400 0 1 {name=l138 lab=vss}
T {dominant pole, common mode only} 1320 1412 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 1550 0 0 {name=CT1 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 1520 80 1500 {lab=cs1}
C {lab_pin.sym} 80 1500 0 1 {name=l139 lab=cs1}
N 40 1550 20 1550 {lab=np}
C {lab_pin.sym} 20 1550 0 0 {name=l140 lab=np}
N 80 1580 80 1600 {lab=vss}
C {lab_pin.sym} 80 1600 0 1 {name=l141 lab=vss}
N 80 1550 180 1550 {lab=vss}
C {lab_pin.sym} 180 1550 0 1 {name=l142 lab=vss}
T {PTAT 2.5 uA, tracks the sources} 0 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 1550 0 0 {name=CT2 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 1520 520 1500 {lab=cs2}
C {lab_pin.sym} 520 1500 0 1 {name=l143 lab=cs2}
N 480 1550 460 1550 {lab=np}
C {lab_pin.sym} 460 1550 0 0 {name=l144 lab=np}
N 520 1580 520 1600 {lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l145 lab=vss}
N 520 1550 620 1550 {lab=vss}
C {lab_pin.sym} 620 1550 0 1 {name=l146 lab=vss}
T {PTAT 2.5 uA, tracks the sources} 440 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1550 0 0 {name=CR1 L=146 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 1580 940 1600 {lab=cs1}
C {lab_pin.sym} 940 1600 0 1 {name=l147 lab=cs1}
N 940 1520 940 1500 {lab=cr}
C {lab_pin.sym} 940 1500 0 1 {name=l148 lab=cr}
N 920 1550 900 1550 {lab=vss}
C {lab_pin.sym} 900 1550 0 0 {name=l149 lab=vss}
T {degeneration, sets the loop crossover with XCM} 880 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1550 0 0 {name=CR2 L=146 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 1580 1380 1600 {lab=cr}
C {lab_pin.sym} 1380 1600 0 1 {name=l150 lab=cr}
N 1380 1520 1380 1500 {lab=cs2}
C {lab_pin.sym} 1380 1500 0 1 {name=l151 lab=cs2}
N 1360 1550 1340 1550 {lab=vss}
C {lab_pin.sym} 1340 1550 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1750 0 0 {name=C1 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 80 1720 80 1700 {lab=cdx}
C {lab_pin.sym} 80 1700 0 1 {name=l153 lab=cdx}
N 40 1750 20 1750 {lab=cx}
C {lab_pin.sym} 20 1750 0 0 {name=l154 lab=cx}
N 80 1780 80 1800 {lab=cs1}
C {lab_pin.sym} 80 1800 0 1 {name=l155 lab=cs1}
N 80 1750 180 1750 {lab=vss}
C {lab_pin.sym} 180 1750 0 1 {name=l156 lab=vss}
T {sense side} 0 1812 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1750 0 0 {name=C2 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 1720 520 1700 {lab=cg}
C {lab_pin.sym} 520 1700 0 1 {name=l157 lab=cg}
N 480 1750 460 1750 {lab=vpiv}
C {lab_pin.sym} 460 1750 0 0 {name=l158 lab=vpiv}
N 520 1780 520 1800 {lab=cs2}
C {lab_pin.sym} 520 1800 0 1 {name=l159 lab=cs2}
N 520 1750 620 1750 {lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l160 lab=vss}
T {reference side} 440 1812 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1750 0 0 {name=C3 W=27 L=8 nf=3 ad=5.22 as=5.22 pd=37.2 ps=37.2 nrd='0.14/27' nrs='0.14/27' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 1780 960 1800 {lab=cdx}
C {lab_pin.sym} 960 1800 0 1 {name=l161 lab=cdx}
N 920 1750 900 1750 {lab=cdx}
C {lab_pin.sym} 900 1750 0 0 {name=l162 lab=cdx}
N 960 1720 960 1700 {lab=vdd}
C {lab_pin.sym} 960 1700 0 1 {name=l163 lab=vdd}
N 960 1750 1060 1750 {lab=vdd}
C {lab_pin.sym} 1060 1750 0 1 {name=l164 lab=vdd}
T {matches XC4} 880 1812 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1750 0 0 {name=C4 W=27 L=8 nf=3 ad=5.22 as=5.22 pd=37.2 ps=37.2 nrd='0.14/27' nrs='0.14/27' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 1780 1400 1800 {lab=cg}
C {lab_pin.sym} 1400 1800 0 1 {name=l165 lab=cg}
N 1360 1750 1340 1750 {lab=cg}
C {lab_pin.sym} 1340 1750 0 0 {name=l166 lab=cg}
N 1400 1720 1400 1700 {lab=vdd}
C {lab_pin.sym} 1400 1700 0 1 {name=l167 lab=vdd}
N 1400 1750 1500 1750 {lab=vdd}
C {lab_pin.sym} 1500 1750 0 1 {name=l168 lab=vdd}
T {source diode, balanced at half the tail} 1320 1812 0 0 0.25 0.25 {layer=8}
