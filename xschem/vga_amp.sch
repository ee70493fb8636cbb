v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {vga_amp: tap load and cascodes, two degenerated gain stages, output common-mode loop, offset servo} -400 -460 0 0 0.6 0.6 {}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=sp}
C {iopin.sym} -360 120 0 0 {name=p4 lab=sn}
C {iopin.sym} -360 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -360 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -360 240 0 0 {name=p7 lab=nb}
C {iopin.sym} -360 280 0 0 {name=p8 lab=pb}
C {iopin.sym} -360 320 0 0 {name=p9 lab=np}
T {tap load} -60 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 120 0 0 {name=RLp L=48 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 150 60 170 {lab=vdd}
C {lab_pin.sym} 60 170 0 1 {name=l1 lab=vdd}
N 60 90 60 70 {lab=lp}
C {lab_pin.sym} 60 70 0 1 {name=l2 lab=lp}
N 40 120 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vss}
T {48 kohm, tap gain 12 at 12 uA a side} 0 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 120 0 0 {name=RLn L=48 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 150 500 170 {lab=vdd}
C {lab_pin.sym} 500 170 0 1 {name=l4 lab=vdd}
N 500 90 500 70 {lab=ln}
C {lab_pin.sym} 500 70 0 1 {name=l5 lab=ln}
N 480 120 460 120 {lab=vss}
C {lab_pin.sym} 460 120 0 0 {name=l6 lab=vss}
T {48 kohm, tap gain 12 at 12 uA a side} 440 182 0 0 0.25 0.25 {layer=8}
T {tap cascodes} 940 0 0 0 0.5 0.5 {}
T {The six tap pairs' drains sit on the cascode sources, so their capacitance no longer loads the tap load.} 940 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 142 0 0 {name=Kp W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 112 1080 92 {lab=lp}
C {lab_pin.sym} 1080 92 0 1 {name=l7 lab=lp}
N 1040 142 1020 142 {lab=vk}
C {lab_pin.sym} 1020 142 0 0 {name=l8 lab=vk}
N 1080 172 1080 192 {lab=sp}
C {lab_pin.sym} 1080 192 0 1 {name=l9 lab=sp}
N 1080 142 1180 142 {lab=vss}
C {lab_pin.sym} 1180 142 0 1 {name=l10 lab=vss}
T {weak inversion at 12 uA} 1000 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1500 142 0 0 {name=Kn W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 112 1520 92 {lab=ln}
C {lab_pin.sym} 1520 92 0 1 {name=l11 lab=ln}
N 1480 142 1460 142 {lab=vk}
C {lab_pin.sym} 1460 142 0 0 {name=l12 lab=vk}
N 1520 172 1520 192 {lab=sn}
C {lab_pin.sym} 1520 192 0 1 {name=l13 lab=sn}
N 1520 142 1620 142 {lab=vss}
C {lab_pin.sym} 1620 142 0 1 {name=l14 lab=vss}
T {weak inversion at 12 uA} 1440 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 142 0 0 {name=RK L=6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 172 1940 192 {lab=vdd}
C {lab_pin.sym} 1940 192 0 1 {name=l15 lab=vdd}
N 1940 112 1940 92 {lab=vk}
C {lab_pin.sym} 1940 92 0 1 {name=l16 lab=vk}
N 1920 142 1900 142 {lab=vss}
C {lab_pin.sym} 1900 142 0 0 {name=l17 lab=vss}
T {ptat 70 mV below vdd, tap pairs keep 0.3 V or more at 1.62 V} 1880 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 142 0 0 {name=NK W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 112 2400 92 {lab=vk}
C {lab_pin.sym} 2400 92 0 1 {name=l18 lab=vk}
N 2360 142 2340 142 {lab=np}
C {lab_pin.sym} 2340 142 0 0 {name=l19 lab=np}
N 2400 172 2400 192 {lab=vss}
C {lab_pin.sym} 2400 192 0 1 {name=l20 lab=vss}
N 2400 142 2500 142 {lab=vss}
C {lab_pin.sym} 2500 142 0 1 {name=l21 lab=vss}
T {unit 10 uA} 2320 204 0 0 0.25 0.25 {layer=8}
T {ptat reference for the pmos sources} 2820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 120 0 0 {name=NR W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2960 90 2960 70 {lab=pr}
C {lab_pin.sym} 2960 70 0 1 {name=l22 lab=pr}
N 2920 120 2900 120 {lab=np}
C {lab_pin.sym} 2900 120 0 0 {name=l23 lab=np}
N 2960 150 2960 170 {lab=vss}
C {lab_pin.sym} 2960 170 0 1 {name=l24 lab=vss}
N 2960 120 3060 120 {lab=vss}
C {lab_pin.sym} 3060 120 0 1 {name=l25 lab=vss}
T {unit 10 uA} 2880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 120 0 0 {name=PR W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3400 150 3400 170 {lab=pr}
C {lab_pin.sym} 3400 170 0 1 {name=l26 lab=pr}
N 3360 120 3340 120 {lab=pr}
C {lab_pin.sym} 3340 120 0 0 {name=l27 lab=pr}
N 3400 90 3400 70 {lab=vdd}
C {lab_pin.sym} 3400 70 0 1 {name=l28 lab=vdd}
N 3400 120 3500 120 {lab=vdd}
C {lab_pin.sym} 3500 120 0 1 {name=l29 lab=vdd}
T {lvt unit diode, headroom at 1.62 V} 3320 182 0 0 0.25 0.25 {layer=8}
T {first stage, degenerated nmos pair} 3820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3940 120 0 0 {name=M1p W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3960 90 3960 70 {lab=o1n}
C {lab_pin.sym} 3960 70 0 1 {name=l30 lab=o1n}
N 3920 120 3900 120 {lab=lp}
C {lab_pin.sym} 3900 120 0 0 {name=l31 lab=lp}
N 3960 150 3960 170 {lab=s1p}
C {lab_pin.sym} 3960 170 0 1 {name=l32 lab=s1p}
N 3960 120 4060 120 {lab=vss}
C {lab_pin.sym} 4060 120 0 1 {name=l33 lab=vss}
T {lvt, tail headroom at 1.62 V 85 C} 3880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 120 0 0 {name=M1n W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4400 90 4400 70 {lab=o1p}
C {lab_pin.sym} 4400 70 0 1 {name=l34 lab=o1p}
N 4360 120 4340 120 {lab=ln}
C {lab_pin.sym} 4340 120 0 0 {name=l35 lab=ln}
N 4400 150 4400 170 {lab=s1n}
C {lab_pin.sym} 4400 170 0 1 {name=l36 lab=s1n}
N 4400 120 4500 120 {lab=vss}
C {lab_pin.sym} 4500 120 0 1 {name=l37 lab=vss}
T {lvt, tail headroom at 1.62 V 85 C} 4320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4820 120 0 0 {name=RD1 L=8 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4820 150 4820 170 {lab=s1p}
C {lab_pin.sym} 4820 170 0 1 {name=l38 lab=s1p}
N 4820 90 4820 70 {lab=s1n}
C {lab_pin.sym} 4820 70 0 1 {name=l39 lab=s1n}
N 4800 120 4780 120 {lab=vss}
C {lab_pin.sym} 4780 120 0 0 {name=l40 lab=vss}
T {9 kohm across the sources} 4760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5260 120 0 0 {name=T1p W=32 L=2 nf=8 ad=4.64 as=4.64 pd=68.64 ps=68.64 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5280 90 5280 70 {lab=s1p}
C {lab_pin.sym} 5280 70 0 1 {name=l41 lab=s1p}
N 5240 120 5220 120 {lab=nl}
C {lab_pin.sym} 5220 120 0 0 {name=l42 lab=nl}
N 5280 150 5280 170 {lab=vss}
C {lab_pin.sym} 5280 170 0 1 {name=l43 lab=vss}
N 5280 120 5380 120 {lab=vss}
C {lab_pin.sym} 5380 120 0 1 {name=l44 lab=vss}
T {four units at quarter density, 0.18 V of VDSAT at 85 C} 5200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3940 320 0 0 {name=T1n W=32 L=2 nf=8 ad=4.64 as=4.64 pd=68.64 ps=68.64 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3960 290 3960 270 {lab=s1n}
C {lab_pin.sym} 3960 270 0 1 {name=l45 lab=s1n}
N 3920 320 3900 320 {lab=nl}
C {lab_pin.sym} 3900 320 0 0 {name=l46 lab=nl}
N 3960 350 3960 370 {lab=vss}
C {lab_pin.sym} 3960 370 0 1 {name=l47 lab=vss}
N 3960 320 4060 320 {lab=vss}
C {lab_pin.sym} 4060 320 0 1 {name=l48 lab=vss}
T {four units at quarter density, 0.18 V of VDSAT at 85 C} 3880 382 0 0 0.25 0.25 {layer=8}
T {first-stage loads, a poly divider in parallel with pmos sources} -60 560 0 0 0.5 0.5 {}
T {Each load is 37.5 kohm split into two units to vdd and two to vss, which holds the first stage's output near half the supply.
The sources carry the tail and correction currents, and a flat half unit lifts the output 0.19 V over the divider,
so that the second stage's tails and inputs keep their headroom from 1.62 to 1.98 V and the output common mode no longer follows vc.} -60 594 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 724 0 0 {name=RL1pa L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 754 60 774 {lab=vdd}
C {lab_pin.sym} 60 774 0 1 {name=ln1 lab=vdd}
N 60 694 60 674 {lab=o1na}
C {lab_pin.sym} 60 674 0 1 {name=ln2 lab=o1na}
N 40 724 20 724 {lab=vss}
C {lab_pin.sym} 20 724 0 0 {name=ln3 lab=vss}
T {two units to vdd} 0 786 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 724 0 0 {name=RL1na L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 754 500 774 {lab=vdd}
C {lab_pin.sym} 500 774 0 1 {name=ln4 lab=vdd}
N 500 694 500 674 {lab=o1pa}
C {lab_pin.sym} 500 674 0 1 {name=ln5 lab=o1pa}
N 480 724 460 724 {lab=vss}
C {lab_pin.sym} 460 724 0 0 {name=ln6 lab=vss}
T {two units to vdd} 440 786 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 724 0 0 {name=P1p W=80 L=2 nf=20 ad=11.6 as=11.6 pd=171.6 ps=171.6 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 960 754 960 774 {lab=o1n}
C {lab_pin.sym} 960 774 0 1 {name=l55 lab=o1n}
N 920 724 900 724 {lab=pq}
C {lab_pin.sym} 900 724 0 0 {name=l56 lab=pq}
N 960 694 960 674 {lab=vdd}
C {lab_pin.sym} 960 674 0 1 {name=l57 lab=vdd}
N 960 724 1060 724 {lab=vdd}
C {lab_pin.sym} 1060 724 0 1 {name=l58 lab=vdd}
T {five units at quarter density, the tail and the correction tail} 880 786 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 724 0 0 {name=P1n W=80 L=2 nf=20 ad=11.6 as=11.6 pd=171.6 ps=171.6 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 754 1400 774 {lab=o1p}
C {lab_pin.sym} 1400 774 0 1 {name=l59 lab=o1p}
N 1360 724 1340 724 {lab=pq}
C {lab_pin.sym} 1340 724 0 0 {name=l60 lab=pq}
N 1400 694 1400 674 {lab=vdd}
C {lab_pin.sym} 1400 674 0 1 {name=l61 lab=vdd}
N 1400 724 1500 724 {lab=vdd}
C {lab_pin.sym} 1500 724 0 1 {name=l62 lab=vdd}
T {five units at quarter density, the tail and the correction tail} 1320 786 0 0 0.25 0.25 {layer=8}
T {second stage, degenerated nmos pair, pmos loads under common-mode control, poly differential load} 1820 560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 680 0 0 {name=M2p W=20 L=0.25 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1960 650 1960 630 {lab=outp}
C {lab_pin.sym} 1960 630 0 1 {name=l63 lab=outp}
N 1920 680 1900 680 {lab=o1n}
C {lab_pin.sym} 1900 680 0 0 {name=l64 lab=o1n}
N 1960 710 1960 730 {lab=s2p}
C {lab_pin.sym} 1960 730 0 1 {name=l65 lab=s2p}
N 1960 680 2060 680 {lab=vss}
C {lab_pin.sym} 2060 680 0 1 {name=l66 lab=vss}
T {lvt, tail headroom at 1.62 V 85 C} 1880 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 680 0 0 {name=M2n W=20 L=0.25 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 650 2400 630 {lab=outn}
C {lab_pin.sym} 2400 630 0 1 {name=l67 lab=outn}
N 2360 680 2340 680 {lab=o1p}
C {lab_pin.sym} 2340 680 0 0 {name=l68 lab=o1p}
N 2400 710 2400 730 {lab=s2n}
C {lab_pin.sym} 2400 730 0 1 {name=l69 lab=s2n}
N 2400 680 2500 680 {lab=vss}
C {lab_pin.sym} 2500 680 0 1 {name=l70 lab=vss}
T {lvt, tail headroom at 1.62 V 85 C} 2320 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 680 0 0 {name=RD2 L=7.2 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 2820 710 2820 730 {lab=s2p}
C {lab_pin.sym} 2820 730 0 1 {name=l71 lab=s2p}
N 2820 650 2820 630 {lab=s2n}
C {lab_pin.sym} 2820 630 0 1 {name=l72 lab=s2n}
N 2800 680 2780 680 {lab=vss}
C {lab_pin.sym} 2780 680 0 0 {name=l73 lab=vss}
T {2 kohm across the sources} 2760 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3260 680 0 0 {name=T2p W=64 L=2 nf=16 ad=9.28 as=9.28 pd=137.3 ps=137.3 nrd='0.14/64' nrs='0.14/64' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 650 3280 630 {lab=s2p}
C {lab_pin.sym} 3280 630 0 1 {name=l74 lab=s2p}
N 3240 680 3220 680 {lab=nl}
C {lab_pin.sym} 3220 680 0 0 {name=l75 lab=nl}
N 3280 710 3280 730 {lab=vss}
C {lab_pin.sym} 3280 730 0 1 {name=l76 lab=vss}
N 3280 680 3380 680 {lab=vss}
C {lab_pin.sym} 3380 680 0 1 {name=l77 lab=vss}
T {eight units at quarter density} 3200 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1940 880 0 0 {name=T2n W=64 L=2 nf=16 ad=9.28 as=9.28 pd=137.3 ps=137.3 nrd='0.14/64' nrs='0.14/64' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 850 1960 830 {lab=s2n}
C {lab_pin.sym} 1960 830 0 1 {name=l78 lab=s2n}
N 1920 880 1900 880 {lab=nl}
C {lab_pin.sym} 1900 880 0 0 {name=l79 lab=nl}
N 1960 910 1960 930 {lab=vss}
C {lab_pin.sym} 1960 930 0 1 {name=l80 lab=vss}
N 1960 880 2060 880 {lab=vss}
C {lab_pin.sym} 2060 880 0 1 {name=l81 lab=vss}
T {eight units at quarter density} 1880 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 880 0 0 {name=L2p W=16 L=2 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2400 910 2400 930 {lab=outp}
C {lab_pin.sym} 2400 930 0 1 {name=l82 lab=outp}
N 2360 880 2340 880 {lab=pr}
C {lab_pin.sym} 2340 880 0 0 {name=l83 lab=pr}
N 2400 850 2400 830 {lab=vdd}
C {lab_pin.sym} 2400 830 0 1 {name=l84 lab=vdd}
N 2400 880 2500 880 {lab=vdd}
C {lab_pin.sym} 2500 880 0 1 {name=l85 lab=vdd}
T {fixed half, four units} 2320 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 880 0 0 {name=L2n W=16 L=2 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2840 910 2840 930 {lab=outn}
C {lab_pin.sym} 2840 930 0 1 {name=l86 lab=outn}
N 2800 880 2780 880 {lab=pr}
C {lab_pin.sym} 2780 880 0 0 {name=l87 lab=pr}
N 2840 850 2840 830 {lab=vdd}
C {lab_pin.sym} 2840 830 0 1 {name=l88 lab=vdd}
N 2840 880 2940 880 {lab=vdd}
C {lab_pin.sym} 2940 880 0 1 {name=l89 lab=vdd}
T {fixed half, four units} 2760 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 880 0 0 {name=L2cp W=8 L=1 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3280 910 3280 930 {lab=outp}
C {lab_pin.sym} 3280 930 0 1 {name=l90 lab=outp}
N 3240 880 3220 880 {lab=pcm}
C {lab_pin.sym} 3220 880 0 0 {name=l91 lab=pcm}
N 3280 850 3280 830 {lab=vdd}
C {lab_pin.sym} 3280 830 0 1 {name=l92 lab=vdd}
N 3280 880 3380 880 {lab=vdd}
C {lab_pin.sym} 3380 880 0 1 {name=l93 lab=vdd}
T {controlled half, short for a fast mirror pole} 3200 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 1080 0 0 {name=L2cn W=8 L=1 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1960 1110 1960 1130 {lab=outn}
C {lab_pin.sym} 1960 1130 0 1 {name=l94 lab=outn}
N 1920 1080 1900 1080 {lab=pcm}
C {lab_pin.sym} 1900 1080 0 0 {name=l95 lab=pcm}
N 1960 1050 1960 1030 {lab=vdd}
C {lab_pin.sym} 1960 1030 0 1 {name=l96 lab=vdd}
N 1960 1080 2060 1080 {lab=vdd}
C {lab_pin.sym} 2060 1080 0 1 {name=l97 lab=vdd}
T {controlled half, short for a fast mirror pole} 1880 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2380 1080 0 0 {name=R2p L=13.1 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 2380 1110 2380 1130 {lab=outp}
C {lab_pin.sym} 2380 1130 0 1 {name=l98 lab=outp}
N 2380 1050 2380 1030 {lab=cmx}
C {lab_pin.sym} 2380 1030 0 1 {name=l99 lab=cmx}
N 2360 1080 2340 1080 {lab=vss}
C {lab_pin.sym} 2340 1080 0 0 {name=l100 lab=vss}
T {3.4 kohm, sets gain and the output pole} 2320 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2820 1080 0 0 {name=R2n L=13.1 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 2820 1110 2820 1130 {lab=outn}
C {lab_pin.sym} 2820 1130 0 1 {name=l101 lab=outn}
N 2820 1050 2820 1030 {lab=cmx}
C {lab_pin.sym} 2820 1030 0 1 {name=l102 lab=cmx}
N 2800 1080 2780 1080 {lab=vss}
C {lab_pin.sym} 2780 1080 0 0 {name=l103 lab=vss}
T {3.4 kohm, sets gain and the output pole} 2760 1142 0 0 0.25 0.25 {layer=8}
T {common-mode reference, unit current into poly over an nmos diode} 3700 560 0 0 0.5 0.5 {}
T {The diode's falling VGS offsets the unit current's own drift, so vr stays near 0.95 V at both ends.
The loop leaves the outputs 10 to 50 mV below vr, which centres them on 0.9 V.} 3700 594 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3820 724 0 0 {name=PV W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3840 754 3840 774 {lab=vr}
C {lab_pin.sym} 3840 774 0 1 {name=l104 lab=vr}
N 3800 724 3780 724 {lab=pb}
C {lab_pin.sym} 3780 724 0 0 {name=l105 lab=pb}
N 3840 694 3840 674 {lab=vdd}
C {lab_pin.sym} 3840 674 0 1 {name=l106 lab=vdd}
N 3840 724 3940 724 {lab=vdd}
C {lab_pin.sym} 3940 724 0 1 {name=l107 lab=vdd}
T {unit 10 uA} 3760 786 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4260 724 0 0 {name=RR1 L=33.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4260 754 4260 774 {lab=vr}
C {lab_pin.sym} 4260 774 0 1 {name=l108 lab=vr}
N 4260 694 4260 674 {lab=rr1}
C {lab_pin.sym} 4260 674 0 1 {name=l109 lab=rr1}
N 4240 724 4220 724 {lab=vss}
C {lab_pin.sym} 4220 724 0 0 {name=l110 lab=vss}
T {34 kohm, 0.34 V} 4200 786 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 724 0 0 {name=DR W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 694 4720 674 {lab=rr1}
C {lab_pin.sym} 4720 674 0 1 {name=l111 lab=rr1}
N 4680 724 4660 724 {lab=rr1}
C {lab_pin.sym} 4660 724 0 0 {name=l112 lab=rr1}
N 4720 754 4720 774 {lab=vss}
C {lab_pin.sym} 4720 774 0 1 {name=l113 lab=vss}
N 4720 724 4820 724 {lab=vss}
C {lab_pin.sym} 4820 724 0 1 {name=l114 lab=vss}
T {0.61 V at 10 uA} 4640 786 0 0 0.25 0.25 {layer=8}
T {common-mode amplifier, degenerated so that the loop crosses well below the mirror pole} 5140 560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5260 680 0 0 {name=C1 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=84.64 ps=84.64 nrd='0.14/40' nrs='0.14/40' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 5280 650 5280 630 {lab=vdd}
C {lab_pin.sym} 5280 630 0 1 {name=l115 lab=vdd}
N 5240 680 5220 680 {lab=cmx}
C {lab_pin.sym} 5220 680 0 0 {name=l116 lab=cmx}
N 5280 710 5280 730 {lab=sca}
C {lab_pin.sym} 5280 730 0 1 {name=l117 lab=sca}
N 5280 680 5380 680 {lab=vss}
C {lab_pin.sym} 5380 680 0 1 {name=l118 lab=vss}
T {lvt and wide, tail headroom at 0.9 V and 1.62 V} 5200 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 680 0 0 {name=C2 W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=84.64 ps=84.64 nrd='0.14/40' nrs='0.14/40' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 5720 650 5720 630 {lab=pcm}
C {lab_pin.sym} 5720 630 0 1 {name=l119 lab=pcm}
N 5680 680 5660 680 {lab=vr}
C {lab_pin.sym} 5660 680 0 0 {name=l120 lab=vr}
N 5720 710 5720 730 {lab=scb}
C {lab_pin.sym} 5720 730 0 1 {name=l121 lab=scb}
N 5720 680 5820 680 {lab=vss}
C {lab_pin.sym} 5820 680 0 1 {name=l122 lab=vss}
T {lvt and wide, tail headroom at 0.9 V and 1.62 V} 5640 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 6140 680 0 0 {name=RC1 L=29.8 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 6140 710 6140 730 {lab=sca}
C {lab_pin.sym} 6140 730 0 1 {name=l123 lab=sca}
N 6140 650 6140 630 {lab=scb}
C {lab_pin.sym} 6140 630 0 1 {name=l124 lab=scb}
N 6120 680 6100 680 {lab=vss}
C {lab_pin.sym} 6100 680 0 0 {name=l125 lab=vss}
T {30 kohm across the sources} 6080 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 6580 680 0 0 {name=CTa W=8 L=2 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 6600 650 6600 630 {lab=sca}
C {lab_pin.sym} 6600 630 0 1 {name=l126 lab=sca}
N 6560 680 6540 680 {lab=nl}
C {lab_pin.sym} 6540 680 0 0 {name=l127 lab=nl}
N 6600 710 6600 730 {lab=vss}
C {lab_pin.sym} 6600 730 0 1 {name=l128 lab=vss}
N 6600 680 6700 680 {lab=vss}
C {lab_pin.sym} 6700 680 0 1 {name=l129 lab=vss}
T {unit at quarter density} 6520 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5260 880 0 0 {name=CTb W=8 L=2 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5280 850 5280 830 {lab=scb}
C {lab_pin.sym} 5280 830 0 1 {name=l130 lab=scb}
N 5240 880 5220 880 {lab=nl}
C {lab_pin.sym} 5220 880 0 0 {name=l131 lab=nl}
N 5280 910 5280 930 {lab=vss}
C {lab_pin.sym} 5280 930 0 1 {name=l132 lab=vss}
N 5280 880 5380 880 {lab=vss}
C {lab_pin.sym} 5380 880 0 1 {name=l133 lab=vss}
T {unit at quarter density} 5200 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 880 0 0 {name=CD W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 5720 910 5720 930 {lab=pcm}
C {lab_pin.sym} 5720 930 0 1 {name=l134 lab=pcm}
N 5680 880 5660 880 {lab=pcm}
C {lab_pin.sym} 5660 880 0 0 {name=l135 lab=pcm}
N 5720 850 5720 830 {lab=vdd}
C {lab_pin.sym} 5720 830 0 1 {name=l136 lab=vdd}
N 5720 880 5820 880 {lab=vdd}
C {lab_pin.sym} 5820 880 0 1 {name=l137 lab=vdd}
T {diode, controlled halves are four times} 5640 942 0 0 0.25 0.25 {layer=8}
T {offset servo, degenerated gm-C integrator sensing the outputs} -60 1320 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 1440 0 0 {name=S1p W=20 L=2 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 80 1410 80 1390 {lab=da}
C {lab_pin.sym} 80 1390 0 1 {name=l138 lab=da}
N 40 1440 20 1440 {lab=outp}
C {lab_pin.sym} 20 1440 0 0 {name=l139 lab=outp}
N 80 1470 80 1490 {lab=sap}
C {lab_pin.sym} 80 1490 0 1 {name=l140 lab=sap}
N 80 1440 180 1440 {lab=vss}
C {lab_pin.sym} 180 1440 0 1 {name=l141 lab=vss}
T {lvt sense pair, tail headroom at 0.9 V} 0 1502 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1440 0 0 {name=S1n W=20 L=2 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 520 1410 520 1390 {lab=x}
C {lab_pin.sym} 520 1390 0 1 {name=l142 lab=x}
N 480 1440 460 1440 {lab=outn}
C {lab_pin.sym} 460 1440 0 0 {name=l143 lab=outn}
N 520 1470 520 1490 {lab=san}
C {lab_pin.sym} 520 1490 0 1 {name=l144 lab=san}
N 520 1440 620 1440 {lab=vss}
C {lab_pin.sym} 620 1440 0 1 {name=l145 lab=vss}
T {lvt sense pair, tail headroom at 0.9 V} 440 1502 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1440 0 0 {name=RA1 L=122 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 1470 940 1490 {lab=sap}
C {lab_pin.sym} 940 1490 0 1 {name=l146 lab=sap}
N 940 1410 940 1390 {lab=ra1}
C {lab_pin.sym} 940 1390 0 1 {name=l147 lab=ra1}
N 920 1440 900 1440 {lab=vss}
C {lab_pin.sym} 900 1440 0 0 {name=l148 lab=vss}
T {476 kohm across the sources} 880 1502 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1440 0 0 {name=RA2 L=122 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 1470 1380 1490 {lab=ra1}
C {lab_pin.sym} 1380 1490 0 1 {name=l149 lab=ra1}
N 1380 1410 1380 1390 {lab=ra2}
C {lab_pin.sym} 1380 1390 0 1 {name=l150 lab=ra2}
N 1360 1440 1340 1440 {lab=vss}
C {lab_pin.sym} 1340 1440 0 0 {name=l151 lab=vss}
T {476 kohm across the sources} 1320 1502 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1640 0 0 {name=RA3 L=122 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 1670 60 1690 {lab=ra2}
C {lab_pin.sym} 60 1690 0 1 {name=l152 lab=ra2}
N 60 1610 60 1590 {lab=ra3}
C {lab_pin.sym} 60 1590 0 1 {name=l153 lab=ra3}
N 40 1640 20 1640 {lab=vss}
C {lab_pin.sym} 20 1640 0 0 {name=l154 lab=vss}
T {476 kohm across the sources} 0 1702 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1640 0 0 {name=RA4 L=122 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 1670 500 1690 {lab=ra3}
C {lab_pin.sym} 500 1690 0 1 {name=l155 lab=ra3}
N 500 1610 500 1590 {lab=san}
C {lab_pin.sym} 500 1590 0 1 {name=l156 lab=san}
N 480 1640 460 1640 {lab=vss}
C {lab_pin.sym} 460 1640 0 0 {name=l157 lab=vss}
T {476 kohm across the sources} 440 1702 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1840 0 0 {name=SLd W=32 L=8 nf=4 ad=4.64 as=4.64 pd=66.32 ps=66.32 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 1870 80 1890 {lab=da}
C {lab_pin.sym} 80 1890 0 1 {name=l166 lab=da}
N 40 1840 20 1840 {lab=da}
C {lab_pin.sym} 20 1840 0 0 {name=l167 lab=da}
N 80 1810 80 1790 {lab=sd}
C {lab_pin.sym} 80 1790 0 1 {name=l168 lab=sd}
N 80 1840 180 1840 {lab=vdd}
C {lab_pin.sym} 180 1840 0 1 {name=l169 lab=vdd}
T {lvt for headroom, long for the integrator's DC gain} 0 1902 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1840 0 0 {name=SLo W=32 L=8 nf=4 ad=4.64 as=4.64 pd=66.32 ps=66.32 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 520 1870 520 1890 {lab=x}
C {lab_pin.sym} 520 1890 0 1 {name=l170 lab=x}
N 480 1840 460 1840 {lab=da}
C {lab_pin.sym} 460 1840 0 0 {name=l171 lab=da}
N 520 1810 520 1790 {lab=so}
C {lab_pin.sym} 520 1790 0 1 {name=l172 lab=so}
N 520 1840 620 1840 {lab=vdd}
C {lab_pin.sym} 620 1840 0 1 {name=l173 lab=vdd}
T {lvt for headroom, long for the integrator's DC gain} 440 1902 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1840 0 0 {name=RSd L=61 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 1870 940 1890 {lab=vdd}
C {lab_pin.sym} 940 1890 0 1 {name=l174 lab=vdd}
N 940 1810 940 1790 {lab=sd}
C {lab_pin.sym} 940 1790 0 1 {name=l175 lab=sd}
N 920 1840 900 1840 {lab=vss}
C {lab_pin.sym} 900 1840 0 0 {name=l176 lab=vss}
T {60 kohm, raises the mirror's output resistance} 880 1902 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1840 0 0 {name=RSo L=61 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 1870 1380 1890 {lab=vdd}
C {lab_pin.sym} 1380 1890 0 1 {name=l177 lab=vdd}
N 1380 1810 1380 1790 {lab=so}
C {lab_pin.sym} 1380 1790 0 1 {name=l178 lab=so}
N 1360 1840 1340 1840 {lab=vss}
C {lab_pin.sym} 1340 1840 0 0 {name=l179 lab=vss}
T {60 kohm, raises the mirror's output resistance} 1320 1902 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 2040 0 0 {name=CI W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 60 2010 60 1990 {lab=x}
C {lab_pin.sym} 60 1990 0 1 {name=l180 lab=x}
N 60 2070 60 2090 {lab=vss}
C {lab_pin.sym} 60 2090 0 1 {name=l181 lab=vss}
T {10 pF integrator} 0 2102 0 0 0.25 0.25 {layer=8}
T {reference for the correction pair's other gate, a replica of the pair over 0.4 V of poly} 1820 1320 0 0 0.5 0.5 {}
T {A copy of the mirror diode put x at 0.83 V at ss_cold and 1.49 V at ff_hot, at the pair's floor and
ceiling, which left 4 mV of correction range. The replica holds the pair's sources near 0.4 V at every
corner instead. x then settles away from the mirror's own level, and the degenerated mirror's DC gain
keeps the output offset that this costs to about 5 mV.
The pair's second gate must not sit on da: the diode there would pass the outputs straight through.} 1820 1354 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1550 0 0 {name=PDr W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1960 1580 1960 1600 {lab=dr}
C {lab_pin.sym} 1960 1600 0 1 {name=l182 lab=dr}
N 1920 1550 1900 1550 {lab=pb}
C {lab_pin.sym} 1900 1550 0 0 {name=l183 lab=pb}
N 1960 1520 1960 1500 {lab=vdd}
C {lab_pin.sym} 1960 1500 0 1 {name=l184 lab=vdd}
N 1960 1550 2060 1550 {lab=vdd}
C {lab_pin.sym} 2060 1550 0 1 {name=l185 lab=vdd}
T {quarter unit 2.5 uA} 1880 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1550 0 0 {name=NDr W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd='0.14/5' nrs='0.14/5' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 1520 2400 1500 {lab=dr}
C {lab_pin.sym} 2400 1500 0 1 {name=l186 lab=dr}
N 2360 1550 2340 1550 {lab=dr}
C {lab_pin.sym} 2340 1550 0 0 {name=l187 lab=dr}
N 2400 1580 2400 1600 {lab=drs}
C {lab_pin.sym} 2400 1600 0 1 {name=l188 lab=drs}
N 2400 1550 2500 1550 {lab=vss}
C {lab_pin.sym} 2500 1550 0 1 {name=l189 lab=vss}
T {pair density at 2.5 uA} 2320 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 1550 0 0 {name=RDa L=82 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 1580 2820 1600 {lab=drs}
C {lab_pin.sym} 2820 1600 0 1 {name=l190 lab=drs}
N 2820 1520 2820 1500 {lab=rd1}
C {lab_pin.sym} 2820 1500 0 1 {name=l191 lab=rd1}
N 2800 1550 2780 1550 {lab=vss}
C {lab_pin.sym} 2780 1550 0 0 {name=l192 lab=vss}
T {160 kohm, 0.4 V at 2.5 uA} 2760 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 1550 0 0 {name=RDb L=82 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 1580 3260 1600 {lab=rd1}
C {lab_pin.sym} 3260 1600 0 1 {name=l193 lab=rd1}
N 3260 1520 3260 1500 {lab=vss}
C {lab_pin.sym} 3260 1500 0 1 {name=l194 lab=vss}
N 3240 1550 3220 1550 {lab=vss}
C {lab_pin.sym} 3220 1550 0 0 {name=l195 lab=vss}
T {160 kohm, 0.4 V at 2.5 uA} 3200 1612 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 1750 0 0 {name=CDr W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1940 1720 1940 1700 {lab=dr}
C {lab_pin.sym} 1940 1700 0 1 {name=l196 lab=dr}
N 1940 1780 1940 1800 {lab=vss}
C {lab_pin.sym} 1940 1800 0 1 {name=l197 lab=vss}
T {5 pF, bias and poly noise a fifth at 1 MHz} 1880 1812 0 0 0.25 0.25 {layer=8}
T {correction pair, current into the first-stage loads} 3700 1320 0 0 0.5 0.5 {}
T {Injecting after the first stage keeps the pair's noise and drain capacitance off the tap load.} 3700 1354 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 1462 0 0 {name=S2p W=20 L=1 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3840 1432 3840 1412 {lab=o1p}
C {lab_pin.sym} 3840 1412 0 1 {name=l198 lab=o1p}
N 3800 1462 3780 1462 {lab=x}
C {lab_pin.sym} 3780 1462 0 0 {name=l199 lab=x}
N 3840 1492 3840 1512 {lab=scp}
C {lab_pin.sym} 3840 1512 0 1 {name=l200 lab=scp}
N 3840 1462 3940 1462 {lab=vss}
C {lab_pin.sym} 3940 1462 0 1 {name=l201 lab=vss}
T {lvt, tail headroom at 1.62 V} 3760 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 1462 0 0 {name=S2n W=20 L=1 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4280 1432 4280 1412 {lab=o1n}
C {lab_pin.sym} 4280 1412 0 1 {name=l202 lab=o1n}
N 4240 1462 4220 1462 {lab=dr}
C {lab_pin.sym} 4220 1462 0 0 {name=l203 lab=dr}
N 4280 1492 4280 1512 {lab=scn}
C {lab_pin.sym} 4280 1512 0 1 {name=l204 lab=scn}
N 4280 1462 4380 1462 {lab=vss}
C {lab_pin.sym} 4380 1462 0 1 {name=l205 lab=vss}
T {lvt, tail headroom at 1.62 V} 4200 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 4700 1462 0 0 {name=RCa L=17 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4700 1492 4700 1512 {lab=scp}
C {lab_pin.sym} 4700 1512 0 1 {name=l206 lab=scp}
N 4700 1432 4700 1412 {lab=rc1}
C {lab_pin.sym} 4700 1412 0 1 {name=l207 lab=rc1}
N 4680 1462 4660 1462 {lab=vss}
C {lab_pin.sym} 4660 1462 0 0 {name=l208 lab=vss}
T {54 kohm across the sources} 4640 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 5140 1462 0 0 {name=RCb L=17 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 5140 1492 5140 1512 {lab=rc1}
C {lab_pin.sym} 5140 1512 0 1 {name=l209 lab=rc1}
N 5140 1432 5140 1412 {lab=rc2}
C {lab_pin.sym} 5140 1412 0 1 {name=l210 lab=rc2}
N 5120 1462 5100 1462 {lab=vss}
C {lab_pin.sym} 5100 1462 0 0 {name=l211 lab=vss}
T {54 kohm across the sources} 5080 1524 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3820 1662 0 0 {name=RCc L=17 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3820 1692 3820 1712 {lab=rc2}
C {lab_pin.sym} 3820 1712 0 1 {name=l212 lab=rc2}
N 3820 1632 3820 1612 {lab=scn}
C {lab_pin.sym} 3820 1612 0 1 {name=l213 lab=scn}
N 3800 1662 3780 1662 {lab=vss}
C {lab_pin.sym} 3780 1662 0 0 {name=l214 lab=vss}
T {54 kohm across the sources} 3760 1724 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1662 0 0 {name=S2tp W=8 L=2 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 1632 4280 1612 {lab=scp}
C {lab_pin.sym} 4280 1612 0 1 {name=l215 lab=scp}
N 4240 1662 4220 1662 {lab=nl}
C {lab_pin.sym} 4220 1662 0 0 {name=l216 lab=nl}
N 4280 1692 4280 1712 {lab=vss}
C {lab_pin.sym} 4280 1712 0 1 {name=l217 lab=vss}
N 4280 1662 4380 1662 {lab=vss}
C {lab_pin.sym} 4380 1662 0 1 {name=l218 lab=vss}
T {unit at quarter density} 4200 1724 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1662 0 0 {name=S2tn W=8 L=2 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 1632 4720 1612 {lab=scn}
C {lab_pin.sym} 4720 1612 0 1 {name=l219 lab=scn}
N 4680 1662 4660 1662 {lab=nl}
C {lab_pin.sym} 4660 1662 0 0 {name=l220 lab=nl}
N 4720 1692 4720 1712 {lab=vss}
C {lab_pin.sym} 4720 1712 0 1 {name=l221 lab=vss}
N 4720 1662 4820 1662 {lab=vss}
C {lab_pin.sym} 4820 1662 0 1 {name=l222 lab=vss}
T {unit at quarter density} 4640 1724 0 0 0.25 0.25 {layer=8}
T {offset servo tails, each a stack of four for matching} -60 6940 0 0 0.5 0.5 {}
T {Four W=8 L=8 in series give the unit tail's W/L of 2/8 with sixteen times its area. The tail current mismatch flows through the 476 kohm across the sources, and at the unit size it set the output offset at about 12 mV sigma.} -60 6974 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 940 7100 0 0 {name=S1tpa W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 7070 960 7050 {lab=sap}
C {lab_pin.sym} 960 7050 0 1 {name=ls1 lab=sap}
N 920 7100 900 7100 {lab=np}
C {lab_pin.sym} 900 7100 0 0 {name=ls2 lab=np}
N 960 7130 960 7150 {lab=s1tp1}
C {lab_pin.sym} 960 7150 0 1 {name=ls3 lab=s1tp1}
N 960 7100 1020 7100 {lab=vss}
C {lab_pin.sym} 1020 7100 0 1 {name=ls4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 7100 0 0 {name=S1tpb W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 7070 1180 7050 {lab=s1tp1}
C {lab_pin.sym} 1180 7050 0 1 {name=ls5 lab=s1tp1}
N 1140 7100 1120 7100 {lab=np}
C {lab_pin.sym} 1120 7100 0 0 {name=ls6 lab=np}
N 1180 7130 1180 7150 {lab=s1tp2}
C {lab_pin.sym} 1180 7150 0 1 {name=ls7 lab=s1tp2}
N 1180 7100 1240 7100 {lab=vss}
C {lab_pin.sym} 1240 7100 0 1 {name=ls8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 7100 0 0 {name=S1tpc W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 7070 1400 7050 {lab=s1tp2}
C {lab_pin.sym} 1400 7050 0 1 {name=ls9 lab=s1tp2}
N 1360 7100 1340 7100 {lab=np}
C {lab_pin.sym} 1340 7100 0 0 {name=ls10 lab=np}
N 1400 7130 1400 7150 {lab=s1tp3}
C {lab_pin.sym} 1400 7150 0 1 {name=ls11 lab=s1tp3}
N 1400 7100 1460 7100 {lab=vss}
C {lab_pin.sym} 1460 7100 0 1 {name=ls12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 7100 0 0 {name=S1tpd W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 7070 1620 7050 {lab=s1tp3}
C {lab_pin.sym} 1620 7050 0 1 {name=ls13 lab=s1tp3}
N 1580 7100 1560 7100 {lab=np}
C {lab_pin.sym} 1560 7100 0 0 {name=ls14 lab=np}
N 1620 7130 1620 7150 {lab=vss}
C {lab_pin.sym} 1620 7150 0 1 {name=ls15 lab=vss}
N 1620 7100 1680 7100 {lab=vss}
C {lab_pin.sym} 1680 7100 0 1 {name=ls16 lab=vss}
T {tail 2.5 uA, stack of four} 880 7162 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 7100 0 0 {name=S1tna W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1840 7070 1840 7050 {lab=san}
C {lab_pin.sym} 1840 7050 0 1 {name=ls17 lab=san}
N 1800 7100 1780 7100 {lab=np}
C {lab_pin.sym} 1780 7100 0 0 {name=ls18 lab=np}
N 1840 7130 1840 7150 {lab=s1tn1}
C {lab_pin.sym} 1840 7150 0 1 {name=ls19 lab=s1tn1}
N 1840 7100 1900 7100 {lab=vss}
C {lab_pin.sym} 1900 7100 0 1 {name=ls20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 7100 0 0 {name=S1tnb W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 7070 2060 7050 {lab=s1tn1}
C {lab_pin.sym} 2060 7050 0 1 {name=ls21 lab=s1tn1}
N 2020 7100 2000 7100 {lab=np}
C {lab_pin.sym} 2000 7100 0 0 {name=ls22 lab=np}
N 2060 7130 2060 7150 {lab=s1tn2}
C {lab_pin.sym} 2060 7150 0 1 {name=ls23 lab=s1tn2}
N 2060 7100 2120 7100 {lab=vss}
C {lab_pin.sym} 2120 7100 0 1 {name=ls24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 7100 0 0 {name=S1tnc W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2280 7070 2280 7050 {lab=s1tn2}
C {lab_pin.sym} 2280 7050 0 1 {name=ls25 lab=s1tn2}
N 2240 7100 2220 7100 {lab=np}
C {lab_pin.sym} 2220 7100 0 0 {name=ls26 lab=np}
N 2280 7130 2280 7150 {lab=s1tn3}
C {lab_pin.sym} 2280 7150 0 1 {name=ls27 lab=s1tn3}
N 2280 7100 2340 7100 {lab=vss}
C {lab_pin.sym} 2340 7100 0 1 {name=ls28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 7100 0 0 {name=S1tnd W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2500 7070 2500 7050 {lab=s1tn3}
C {lab_pin.sym} 2500 7050 0 1 {name=ls29 lab=s1tn3}
N 2460 7100 2440 7100 {lab=np}
C {lab_pin.sym} 2440 7100 0 0 {name=ls30 lab=np}
N 2500 7130 2500 7150 {lab=vss}
C {lab_pin.sym} 2500 7150 0 1 {name=ls31 lab=vss}
N 2500 7100 2560 7100 {lab=vss}
C {lab_pin.sym} 2560 7100 0 1 {name=ls32 lab=vss}
T {tail 2.5 uA, stack of four} 1760 7162 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 924 0 0 {name=RL1pb L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 954 60 974 {lab=o1na}
C {lab_pin.sym} 60 974 0 1 {name=ln7 lab=o1na}
N 60 894 60 874 {lab=o1n}
C {lab_pin.sym} 60 874 0 1 {name=ln8 lab=o1n}
N 40 924 20 924 {lab=vss}
C {lab_pin.sym} 20 924 0 0 {name=ln9 lab=vss}
T {two units to vdd} 0 986 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 924 0 0 {name=RL1nb L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 954 500 974 {lab=o1pa}
C {lab_pin.sym} 500 974 0 1 {name=ln10 lab=o1pa}
N 500 894 500 874 {lab=o1p}
C {lab_pin.sym} 500 874 0 1 {name=ln11 lab=o1p}
N 480 924 460 924 {lab=vss}
C {lab_pin.sym} 460 924 0 0 {name=ln12 lab=vss}
T {two units to vdd} 440 986 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1124 0 0 {name=RL1pc L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 1154 60 1174 {lab=o1n}
C {lab_pin.sym} 60 1174 0 1 {name=ln13 lab=o1n}
N 60 1094 60 1074 {lab=o1nb}
C {lab_pin.sym} 60 1074 0 1 {name=ln14 lab=o1nb}
N 40 1124 20 1124 {lab=vss}
C {lab_pin.sym} 20 1124 0 0 {name=ln15 lab=vss}
T {two units to vss} 0 1186 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1124 0 0 {name=RL1nc L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 1154 500 1174 {lab=o1p}
C {lab_pin.sym} 500 1174 0 1 {name=ln16 lab=o1p}
N 500 1094 500 1074 {lab=o1pb}
C {lab_pin.sym} 500 1074 0 1 {name=ln17 lab=o1pb}
N 480 1124 460 1124 {lab=vss}
C {lab_pin.sym} 460 1124 0 0 {name=ln18 lab=vss}
T {two units to vss} 440 1186 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1124 0 0 {name=RL1pd L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 1154 940 1174 {lab=o1nb}
C {lab_pin.sym} 940 1174 0 1 {name=ln19 lab=o1nb}
N 940 1094 940 1074 {lab=vss}
C {lab_pin.sym} 940 1074 0 1 {name=ln20 lab=vss}
N 920 1124 900 1124 {lab=vss}
C {lab_pin.sym} 900 1124 0 0 {name=ln21 lab=vss}
T {two units to vss} 880 1186 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 1124 0 0 {name=RL1nd L=37.6 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 1154 1380 1174 {lab=o1pb}
C {lab_pin.sym} 1380 1174 0 1 {name=ln22 lab=o1pb}
N 1380 1094 1380 1074 {lab=vss}
C {lab_pin.sym} 1380 1074 0 1 {name=ln23 lab=vss}
N 1360 1124 1340 1124 {lab=vss}
C {lab_pin.sym} 1340 1124 0 0 {name=ln24 lab=vss}
T {two units to vss} 1320 1186 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 940 924 0 0 {name=F1p W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 894 960 874 {lab=vdd}
C {lab_pin.sym} 960 874 0 1 {name=ln25 lab=vdd}
N 920 924 900 924 {lab=pb}
C {lab_pin.sym} 900 924 0 0 {name=ln26 lab=pb}
N 960 954 960 974 {lab=o1n}
C {lab_pin.sym} 960 974 0 1 {name=ln27 lab=o1n}
N 960 924 1060 924 {lab=vdd}
C {lab_pin.sym} 1060 924 0 1 {name=ln28 lab=vdd}
T {flat half unit, 5 uA} 880 986 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1380 924 0 0 {name=F1n W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 894 1400 874 {lab=vdd}
C {lab_pin.sym} 1400 874 0 1 {name=ln29 lab=vdd}
N 1360 924 1340 924 {lab=pb}
C {lab_pin.sym} 1340 924 0 0 {name=ln30 lab=pb}
N 1400 954 1400 974 {lab=o1p}
C {lab_pin.sym} 1400 974 0 1 {name=ln31 lab=o1p}
N 1400 924 1500 924 {lab=vdd}
C {lab_pin.sym} 1500 924 0 1 {name=ln32 lab=vdd}
T {flat half unit, 5 uA} 1320 986 0 0 0.25 0.25 {layer=8}
T {quarter-density references} -60 7400 0 0 0.5 0.5 {}
T {The tails and the first-stage sources copy a unit from diodes four times as wide as the unit's own, so each keeps its current at half the unit's VDSAT.} -60 7434 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 7540 0 0 {name=PL W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 80 7510 80 7490 {lab=vdd}
C {lab_pin.sym} 80 7490 0 1 {name=ln33 lab=vdd}
N 40 7540 20 7540 {lab=pr}
C {lab_pin.sym} 20 7540 0 0 {name=ln34 lab=pr}
N 80 7570 80 7590 {lab=nl}
C {lab_pin.sym} 80 7590 0 1 {name=ln35 lab=nl}
N 80 7540 180 7540 {lab=vdd}
C {lab_pin.sym} 180 7540 0 1 {name=ln36 lab=vdd}
T {unit from pr} 0 7602 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 7540 0 0 {name=DL W=8 L=2 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 7510 520 7490 {lab=nl}
C {lab_pin.sym} 520 7490 0 1 {name=ln37 lab=nl}
N 480 7540 460 7540 {lab=nl}
C {lab_pin.sym} 460 7540 0 0 {name=ln38 lab=nl}
N 520 7570 520 7590 {lab=vss}
C {lab_pin.sym} 520 7590 0 1 {name=ln39 lab=vss}
N 520 7540 620 7540 {lab=vss}
C {lab_pin.sym} 620 7540 0 1 {name=ln40 lab=vss}
T {quarter-density diode for the tails} 440 7602 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 7540 0 0 {name=NQ W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 7510 960 7490 {lab=pq}
C {lab_pin.sym} 960 7490 0 1 {name=ln41 lab=pq}
N 920 7540 900 7540 {lab=np}
C {lab_pin.sym} 900 7540 0 0 {name=ln42 lab=np}
N 960 7570 960 7590 {lab=vss}
C {lab_pin.sym} 960 7590 0 1 {name=ln43 lab=vss}
N 960 7540 1060 7540 {lab=vss}
C {lab_pin.sym} 1060 7540 0 1 {name=ln44 lab=vss}
T {unit 10 uA} 880 7602 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 7540 0 0 {name=PQ W=16 L=2 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1400 7510 1400 7490 {lab=vdd}
C {lab_pin.sym} 1400 7490 0 1 {name=ln45 lab=vdd}
N 1360 7540 1340 7540 {lab=pq}
C {lab_pin.sym} 1340 7540 0 0 {name=ln46 lab=pq}
N 1400 7570 1400 7590 {lab=pq}
C {lab_pin.sym} 1400 7590 0 1 {name=ln47 lab=pq}
N 1400 7540 1500 7540 {lab=vdd}
C {lab_pin.sym} 1500 7540 0 1 {name=ln48 lab=vdd}
T {quarter-density diode for the first-stage sources} 1320 7602 0 0 0.25 0.25 {layer=8}
