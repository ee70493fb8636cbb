v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Set-point string: spp-spn is a poly ratio of vbg, 0.25 dB per tap} -400 -460 0 0 0.6 0.6 {}
T {High_po 0.35 um is 965 ohm/um plus 1.26 kohm of heads; 5.73 um is 56.6 ohm/um plus 73 ohm.
Code 8 is about 83 mV, not 79.6 mV: the follower rectifier's rounded minimum reads a sine
about 0.4 dB high against DC, and the string absorbs that so 250 mVpp regulates at code 8.
Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=vbg}
C {iopin.sym} -360 120 0 0 {name=p4 lab=nb}
C {iopin.sym} -360 160 0 0 {name=p5 lab=sel0}
C {iopin.sym} -360 200 0 0 {name=p6 lab=sel1}
C {iopin.sym} -360 240 0 0 {name=p7 lab=sel2}
C {iopin.sym} -360 280 0 0 {name=p8 lab=sel3}
C {iopin.sym} -360 320 0 0 {name=p9 lab=sel4}
C {iopin.sym} -360 360 0 0 {name=p10 lab=sel5}
C {iopin.sym} -360 400 0 0 {name=p11 lab=sel6}
C {iopin.sym} -360 440 0 0 {name=p12 lab=sel7}
C {iopin.sym} -360 480 0 0 {name=p13 lab=sel8}
C {iopin.sym} -360 520 0 0 {name=p14 lab=sel9}
C {iopin.sym} -360 560 0 0 {name=p15 lab=sel10}
C {iopin.sym} -360 600 0 0 {name=p16 lab=sel11}
C {iopin.sym} -360 640 0 0 {name=p17 lab=sel12}
C {iopin.sym} -360 680 0 0 {name=p18 lab=sel13}
C {iopin.sym} -360 720 0 0 {name=p19 lab=sel14}
C {iopin.sym} -360 760 0 0 {name=p20 lab=sel15}
C {iopin.sym} -360 800 0 0 {name=p21 lab=spp}
C {iopin.sym} -360 840 0 0 {name=p22 lab=spn}
T {vbg buffer} -60 0 0 0 0.5 0.5 {}
T {The bandgap output is a tap on its core resistor, so the string's 4 uA would pull it down
by about 0.25 V. A unity-gain two-stage buffer drives the string instead.} -60 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 60 164 0 0 {name=B1 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 134 80 114 {lab=o1}
C {lab_pin.sym} 80 114 0 1 {name=l1 lab=o1}
N 40 164 20 164 {lab=vbg}
C {lab_pin.sym} 20 164 0 0 {name=l2 lab=vbg}
N 80 194 80 214 {lab=btail}
C {lab_pin.sym} 80 214 0 1 {name=l3 lab=btail}
N 80 164 180 164 {lab=vss}
C {lab_pin.sym} 180 164 0 1 {name=l4 lab=vss}
T {input side, area against offset} 0 226 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 164 0 0 {name=B2 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 134 520 114 {lab=d2}
C {lab_pin.sym} 520 114 0 1 {name=l5 lab=d2}
N 480 164 460 164 {lab=vref}
C {lab_pin.sym} 460 164 0 0 {name=l6 lab=vref}
N 520 194 520 214 {lab=btail}
C {lab_pin.sym} 520 214 0 1 {name=l7 lab=btail}
N 520 164 620 164 {lab=vss}
C {lab_pin.sym} 620 164 0 1 {name=l8 lab=vss}
T {feedback side, area against offset} 440 226 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 940 164 0 0 {name=B3 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 194 960 214 {lab=d2}
C {lab_pin.sym} 960 214 0 1 {name=l9 lab=d2}
N 920 164 900 164 {lab=d2}
C {lab_pin.sym} 900 164 0 0 {name=l10 lab=d2}
N 960 134 960 114 {lab=vdd}
C {lab_pin.sym} 960 114 0 1 {name=l11 lab=vdd}
N 960 164 1060 164 {lab=vdd}
C {lab_pin.sym} 1060 164 0 1 {name=l12 lab=vdd}
T {mirror load, area against offset} 880 226 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1380 164 0 0 {name=B4 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 194 1400 214 {lab=o1}
C {lab_pin.sym} 1400 214 0 1 {name=l13 lab=o1}
N 1360 164 1340 164 {lab=d2}
C {lab_pin.sym} 1340 164 0 0 {name=l14 lab=d2}
N 1400 134 1400 114 {lab=vdd}
C {lab_pin.sym} 1400 114 0 1 {name=l15 lab=vdd}
N 1400 164 1500 164 {lab=vdd}
C {lab_pin.sym} 1500 164 0 1 {name=l16 lab=vdd}
T {mirror load, area against offset} 1320 226 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 60 364 0 0 {name=B5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 334 80 314 {lab=btail}
C {lab_pin.sym} 80 314 0 1 {name=l17 lab=btail}
N 40 364 20 364 {lab=nb}
C {lab_pin.sym} 20 364 0 0 {name=l18 lab=nb}
N 80 394 80 414 {lab=vss}
C {lab_pin.sym} 80 414 0 1 {name=l19 lab=vss}
N 80 364 180 364 {lab=vss}
C {lab_pin.sym} 180 364 0 1 {name=l20 lab=vss}
T {unit tail 10 uA} 0 426 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 364 0 0 {name=B6 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=19.16 ps=23.48 nrd='0.14/16' nrs='0.14/16' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 394 520 414 {lab=vref}
C {lab_pin.sym} 520 414 0 1 {name=l21 lab=vref}
N 480 364 460 364 {lab=o1}
C {lab_pin.sym} 460 364 0 0 {name=l22 lab=o1}
N 520 334 520 314 {lab=vdd}
C {lab_pin.sym} 520 314 0 1 {name=l23 lab=vdd}
N 520 364 620 364 {lab=vdd}
C {lab_pin.sym} 620 364 0 1 {name=l24 lab=vdd}
T {sources string and sink} 440 426 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 364 0 0 {name=B7 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 334 960 314 {lab=vref}
C {lab_pin.sym} 960 314 0 1 {name=l25 lab=vref}
N 920 364 900 364 {lab=nb}
C {lab_pin.sym} 900 364 0 0 {name=l26 lab=nb}
N 960 394 960 414 {lab=vss}
C {lab_pin.sym} 960 414 0 1 {name=l27 lab=vss}
N 960 364 1060 364 {lab=vss}
C {lab_pin.sym} 1060 364 0 1 {name=l28 lab=vss}
T {unit sink 10 uA} 880 426 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 364 0 0 {name=BC W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 334 1380 314 {lab=bz}
C {lab_pin.sym} 1380 314 0 1 {name=l29 lab=bz}
N 1380 394 1380 414 {lab=vref}
C {lab_pin.sym} 1380 414 0 1 {name=l30 lab=vref}
T {2 pF Miller} 1320 426 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 564 0 0 {name=BR L=9 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 594 60 614 {lab=o1}
C {lab_pin.sym} 60 614 0 1 {name=l31 lab=o1}
N 60 534 60 514 {lab=bz}
C {lab_pin.sym} 60 514 0 1 {name=l32 lab=bz}
N 40 564 20 564 {lab=vss}
C {lab_pin.sym} 20 564 0 0 {name=l33 lab=vss}
T {10 kohm nulls RHP zero} 0 626 0 0 0.25 0.25 {layer=8}
T {string from vbg to vss} 1820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 120 0 0 {name=RB L=91.30 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 150 1940 170 {lab=vss}
C {lab_pin.sym} 1940 170 0 1 {name=l34 lab=vss}
N 1940 90 1940 70 {lab=spn}
C {lab_pin.sym} 1940 70 0 1 {name=l35 lab=spn}
N 1920 120 1900 120 {lab=vss}
C {lab_pin.sym} 1900 120 0 0 {name=l36 lab=vss}
T {common mode 0.36 V} 1880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 120 0 0 {name=R0 L=16.35 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 150 2380 170 {lab=spn}
C {lab_pin.sym} 2380 170 0 1 {name=l37 lab=spn}
N 2380 90 2380 70 {lab=t0}
C {lab_pin.sym} 2380 70 0 1 {name=l38 lab=t0}
N 2360 120 2340 120 {lab=vss}
C {lab_pin.sym} 2340 120 0 0 {name=l39 lab=vss}
T {code 0 level} 2320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2820 120 0 0 {name=R1 L=7.95 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2820 150 2820 170 {lab=t0}
C {lab_pin.sym} 2820 170 0 1 {name=l40 lab=t0}
N 2820 90 2820 70 {lab=t1}
C {lab_pin.sym} 2820 70 0 1 {name=l41 lab=t1}
N 2800 120 2780 120 {lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l42 lab=vss}
T {0.25 dB step} 2760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 3260 120 0 0 {name=R2 L=8.23 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3260 150 3260 170 {lab=t1}
C {lab_pin.sym} 3260 170 0 1 {name=l43 lab=t1}
N 3260 90 3260 70 {lab=t2}
C {lab_pin.sym} 3260 70 0 1 {name=l44 lab=t2}
N 3240 120 3220 120 {lab=vss}
C {lab_pin.sym} 3220 120 0 0 {name=l45 lab=vss}
T {0.25 dB step} 3200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 320 0 0 {name=R3 L=8.52 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 350 1940 370 {lab=t2}
C {lab_pin.sym} 1940 370 0 1 {name=l46 lab=t2}
N 1940 290 1940 270 {lab=t3}
C {lab_pin.sym} 1940 270 0 1 {name=l47 lab=t3}
N 1920 320 1900 320 {lab=vss}
C {lab_pin.sym} 1900 320 0 0 {name=l48 lab=vss}
T {0.25 dB step} 1880 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 320 0 0 {name=R4 L=8.82 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2380 350 2380 370 {lab=t3}
C {lab_pin.sym} 2380 370 0 1 {name=l49 lab=t3}
N 2380 290 2380 270 {lab=t4}
C {lab_pin.sym} 2380 270 0 1 {name=l50 lab=t4}
N 2360 320 2340 320 {lab=vss}
C {lab_pin.sym} 2340 320 0 0 {name=l51 lab=vss}
T {0.25 dB step} 2320 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2820 320 0 0 {name=R5 L=9.12 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2820 350 2820 370 {lab=t4}
C {lab_pin.sym} 2820 370 0 1 {name=l52 lab=t4}
N 2820 290 2820 270 {lab=t5}
C {lab_pin.sym} 2820 270 0 1 {name=l53 lab=t5}
N 2800 320 2780 320 {lab=vss}
C {lab_pin.sym} 2780 320 0 0 {name=l54 lab=vss}
T {0.25 dB step} 2760 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 3260 320 0 0 {name=R6 L=9.43 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3260 350 3260 370 {lab=t5}
C {lab_pin.sym} 3260 370 0 1 {name=l55 lab=t5}
N 3260 290 3260 270 {lab=t6}
C {lab_pin.sym} 3260 270 0 1 {name=l56 lab=t6}
N 3240 320 3220 320 {lab=vss}
C {lab_pin.sym} 3220 320 0 0 {name=l57 lab=vss}
T {0.25 dB step} 3200 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 520 0 0 {name=R7 L=9.75 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 550 1940 570 {lab=t6}
C {lab_pin.sym} 1940 570 0 1 {name=l58 lab=t6}
N 1940 490 1940 470 {lab=t7}
C {lab_pin.sym} 1940 470 0 1 {name=l59 lab=t7}
N 1920 520 1900 520 {lab=vss}
C {lab_pin.sym} 1900 520 0 0 {name=l60 lab=vss}
T {0.25 dB step} 1880 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 520 0 0 {name=R8 L=10.09 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2380 550 2380 570 {lab=t7}
C {lab_pin.sym} 2380 570 0 1 {name=l61 lab=t7}
N 2380 490 2380 470 {lab=t8}
C {lab_pin.sym} 2380 470 0 1 {name=l62 lab=t8}
N 2360 520 2340 520 {lab=vss}
C {lab_pin.sym} 2340 520 0 0 {name=l63 lab=vss}
T {0.25 dB step} 2320 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2820 520 0 0 {name=R9 L=10.43 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2820 550 2820 570 {lab=t8}
C {lab_pin.sym} 2820 570 0 1 {name=l64 lab=t8}
N 2820 490 2820 470 {lab=t9}
C {lab_pin.sym} 2820 470 0 1 {name=l65 lab=t9}
N 2800 520 2780 520 {lab=vss}
C {lab_pin.sym} 2780 520 0 0 {name=l66 lab=vss}
T {0.25 dB step} 2760 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 3260 520 0 0 {name=R10 L=10.79 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3260 550 3260 570 {lab=t9}
C {lab_pin.sym} 3260 570 0 1 {name=l67 lab=t9}
N 3260 490 3260 470 {lab=t10}
C {lab_pin.sym} 3260 470 0 1 {name=l68 lab=t10}
N 3240 520 3220 520 {lab=vss}
C {lab_pin.sym} 3220 520 0 0 {name=l69 lab=vss}
T {0.25 dB step} 3200 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 720 0 0 {name=R11 L=11.15 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 750 1940 770 {lab=t10}
C {lab_pin.sym} 1940 770 0 1 {name=l70 lab=t10}
N 1940 690 1940 670 {lab=t11}
C {lab_pin.sym} 1940 670 0 1 {name=l71 lab=t11}
N 1920 720 1900 720 {lab=vss}
C {lab_pin.sym} 1900 720 0 0 {name=l72 lab=vss}
T {0.25 dB step} 1880 782 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 720 0 0 {name=R12 L=11.53 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2380 750 2380 770 {lab=t11}
C {lab_pin.sym} 2380 770 0 1 {name=l73 lab=t11}
N 2380 690 2380 670 {lab=t12}
C {lab_pin.sym} 2380 670 0 1 {name=l74 lab=t12}
N 2360 720 2340 720 {lab=vss}
C {lab_pin.sym} 2340 720 0 0 {name=l75 lab=vss}
T {0.25 dB step} 2320 782 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 2820 720 0 0 {name=R13 L=11.91 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2820 750 2820 770 {lab=t12}
C {lab_pin.sym} 2820 770 0 1 {name=l76 lab=t12}
N 2820 690 2820 670 {lab=t13}
C {lab_pin.sym} 2820 670 0 1 {name=l77 lab=t13}
N 2800 720 2780 720 {lab=vss}
C {lab_pin.sym} 2780 720 0 0 {name=l78 lab=vss}
T {0.25 dB step} 2760 782 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 3260 720 0 0 {name=R14 L=12.31 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3260 750 3260 770 {lab=t13}
C {lab_pin.sym} 3260 770 0 1 {name=l79 lab=t13}
N 3260 690 3260 670 {lab=t14}
C {lab_pin.sym} 3260 670 0 1 {name=l80 lab=t14}
N 3240 720 3220 720 {lab=vss}
C {lab_pin.sym} 3220 720 0 0 {name=l81 lab=vss}
T {0.25 dB step} 3200 782 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 920 0 0 {name=R15 L=12.72 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 950 1940 970 {lab=t14}
C {lab_pin.sym} 1940 970 0 1 {name=l82 lab=t14}
N 1940 890 1940 870 {lab=t15}
C {lab_pin.sym} 1940 870 0 1 {name=l83 lab=t15}
N 1920 920 1900 920 {lab=vss}
C {lab_pin.sym} 1900 920 0 0 {name=l84 lab=vss}
T {0.25 dB step} 1880 982 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 920 0 0 {name=RT L=111.07 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 950 2380 970 {lab=t15}
C {lab_pin.sym} 2380 970 0 1 {name=l85 lab=t15}
N 2380 890 2380 870 {lab=vref}
C {lab_pin.sym} 2380 870 0 1 {name=l86 lab=vref}
N 2360 920 2340 920 {lab=vss}
C {lab_pin.sym} 2340 920 0 0 {name=l87 lab=vss}
T {drops 0.9 V vbg to the string top, 4 uA} 2320 982 0 0 0.25 0.25 {layer=8}
T {tap switches} 3700 0 0 0 0.5 0.5 {}
T {NMOS only: the taps sit near 0.4 V where a PMOS half would be off, and spp carries under 0.1 uA.} 3700 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3820 142 0 0 {name=S0 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 112 3840 92 {lab=t0}
C {lab_pin.sym} 3840 92 0 1 {name=l88 lab=t0}
N 3800 142 3780 142 {lab=sel0}
C {lab_pin.sym} 3780 142 0 0 {name=l89 lab=sel0}
N 3840 172 3840 192 {lab=spp}
C {lab_pin.sym} 3840 192 0 1 {name=l90 lab=spp}
N 3840 142 3940 142 {lab=vss}
C {lab_pin.sym} 3940 142 0 1 {name=l91 lab=vss}
T {small, no DC current} 3760 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 142 0 0 {name=S1 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 112 4280 92 {lab=t1}
C {lab_pin.sym} 4280 92 0 1 {name=l92 lab=t1}
N 4240 142 4220 142 {lab=sel1}
C {lab_pin.sym} 4220 142 0 0 {name=l93 lab=sel1}
N 4280 172 4280 192 {lab=spp}
C {lab_pin.sym} 4280 192 0 1 {name=l94 lab=spp}
N 4280 142 4380 142 {lab=vss}
C {lab_pin.sym} 4380 142 0 1 {name=l95 lab=vss}
T {small, no DC current} 4200 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 142 0 0 {name=S2 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 112 4720 92 {lab=t2}
C {lab_pin.sym} 4720 92 0 1 {name=l96 lab=t2}
N 4680 142 4660 142 {lab=sel2}
C {lab_pin.sym} 4660 142 0 0 {name=l97 lab=sel2}
N 4720 172 4720 192 {lab=spp}
C {lab_pin.sym} 4720 192 0 1 {name=l98 lab=spp}
N 4720 142 4820 142 {lab=vss}
C {lab_pin.sym} 4820 142 0 1 {name=l99 lab=vss}
T {small, no DC current} 4640 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5140 142 0 0 {name=S3 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 112 5160 92 {lab=t3}
C {lab_pin.sym} 5160 92 0 1 {name=l100 lab=t3}
N 5120 142 5100 142 {lab=sel3}
C {lab_pin.sym} 5100 142 0 0 {name=l101 lab=sel3}
N 5160 172 5160 192 {lab=spp}
C {lab_pin.sym} 5160 192 0 1 {name=l102 lab=spp}
N 5160 142 5260 142 {lab=vss}
C {lab_pin.sym} 5260 142 0 1 {name=l103 lab=vss}
T {small, no DC current} 5080 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3820 342 0 0 {name=S4 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 312 3840 292 {lab=t4}
C {lab_pin.sym} 3840 292 0 1 {name=l104 lab=t4}
N 3800 342 3780 342 {lab=sel4}
C {lab_pin.sym} 3780 342 0 0 {name=l105 lab=sel4}
N 3840 372 3840 392 {lab=spp}
C {lab_pin.sym} 3840 392 0 1 {name=l106 lab=spp}
N 3840 342 3940 342 {lab=vss}
C {lab_pin.sym} 3940 342 0 1 {name=l107 lab=vss}
T {small, no DC current} 3760 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 342 0 0 {name=S5 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 312 4280 292 {lab=t5}
C {lab_pin.sym} 4280 292 0 1 {name=l108 lab=t5}
N 4240 342 4220 342 {lab=sel5}
C {lab_pin.sym} 4220 342 0 0 {name=l109 lab=sel5}
N 4280 372 4280 392 {lab=spp}
C {lab_pin.sym} 4280 392 0 1 {name=l110 lab=spp}
N 4280 342 4380 342 {lab=vss}
C {lab_pin.sym} 4380 342 0 1 {name=l111 lab=vss}
T {small, no DC current} 4200 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 342 0 0 {name=S6 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 312 4720 292 {lab=t6}
C {lab_pin.sym} 4720 292 0 1 {name=l112 lab=t6}
N 4680 342 4660 342 {lab=sel6}
C {lab_pin.sym} 4660 342 0 0 {name=l113 lab=sel6}
N 4720 372 4720 392 {lab=spp}
C {lab_pin.sym} 4720 392 0 1 {name=l114 lab=spp}
N 4720 342 4820 342 {lab=vss}
C {lab_pin.sym} 4820 342 0 1 {name=l115 lab=vss}
T {small, no DC current} 4640 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5140 342 0 0 {name=S7 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 312 5160 292 {lab=t7}
C {lab_pin.sym} 5160 292 0 1 {name=l116 lab=t7}
N 5120 342 5100 342 {lab=sel7}
C {lab_pin.sym} 5100 342 0 0 {name=l117 lab=sel7}
N 5160 372 5160 392 {lab=spp}
C {lab_pin.sym} 5160 392 0 1 {name=l118 lab=spp}
N 5160 342 5260 342 {lab=vss}
C {lab_pin.sym} 5260 342 0 1 {name=l119 lab=vss}
T {small, no DC current} 5080 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3820 542 0 0 {name=S8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 512 3840 492 {lab=t8}
C {lab_pin.sym} 3840 492 0 1 {name=l120 lab=t8}
N 3800 542 3780 542 {lab=sel8}
C {lab_pin.sym} 3780 542 0 0 {name=l121 lab=sel8}
N 3840 572 3840 592 {lab=spp}
C {lab_pin.sym} 3840 592 0 1 {name=l122 lab=spp}
N 3840 542 3940 542 {lab=vss}
C {lab_pin.sym} 3940 542 0 1 {name=l123 lab=vss}
T {small, no DC current} 3760 604 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 542 0 0 {name=S9 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 512 4280 492 {lab=t9}
C {lab_pin.sym} 4280 492 0 1 {name=l124 lab=t9}
N 4240 542 4220 542 {lab=sel9}
C {lab_pin.sym} 4220 542 0 0 {name=l125 lab=sel9}
N 4280 572 4280 592 {lab=spp}
C {lab_pin.sym} 4280 592 0 1 {name=l126 lab=spp}
N 4280 542 4380 542 {lab=vss}
C {lab_pin.sym} 4380 542 0 1 {name=l127 lab=vss}
T {small, no DC current} 4200 604 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 542 0 0 {name=S10 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 512 4720 492 {lab=t10}
C {lab_pin.sym} 4720 492 0 1 {name=l128 lab=t10}
N 4680 542 4660 542 {lab=sel10}
C {lab_pin.sym} 4660 542 0 0 {name=l129 lab=sel10}
N 4720 572 4720 592 {lab=spp}
C {lab_pin.sym} 4720 592 0 1 {name=l130 lab=spp}
N 4720 542 4820 542 {lab=vss}
C {lab_pin.sym} 4820 542 0 1 {name=l131 lab=vss}
T {small, no DC current} 4640 604 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5140 542 0 0 {name=S11 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 512 5160 492 {lab=t11}
C {lab_pin.sym} 5160 492 0 1 {name=l132 lab=t11}
N 5120 542 5100 542 {lab=sel11}
C {lab_pin.sym} 5100 542 0 0 {name=l133 lab=sel11}
N 5160 572 5160 592 {lab=spp}
C {lab_pin.sym} 5160 592 0 1 {name=l134 lab=spp}
N 5160 542 5260 542 {lab=vss}
C {lab_pin.sym} 5260 542 0 1 {name=l135 lab=vss}
T {small, no DC current} 5080 604 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3820 742 0 0 {name=S12 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 712 3840 692 {lab=t12}
C {lab_pin.sym} 3840 692 0 1 {name=l136 lab=t12}
N 3800 742 3780 742 {lab=sel12}
C {lab_pin.sym} 3780 742 0 0 {name=l137 lab=sel12}
N 3840 772 3840 792 {lab=spp}
C {lab_pin.sym} 3840 792 0 1 {name=l138 lab=spp}
N 3840 742 3940 742 {lab=vss}
C {lab_pin.sym} 3940 742 0 1 {name=l139 lab=vss}
T {small, no DC current} 3760 804 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4260 742 0 0 {name=S13 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4280 712 4280 692 {lab=t13}
C {lab_pin.sym} 4280 692 0 1 {name=l140 lab=t13}
N 4240 742 4220 742 {lab=sel13}
C {lab_pin.sym} 4220 742 0 0 {name=l141 lab=sel13}
N 4280 772 4280 792 {lab=spp}
C {lab_pin.sym} 4280 792 0 1 {name=l142 lab=spp}
N 4280 742 4380 742 {lab=vss}
C {lab_pin.sym} 4380 742 0 1 {name=l143 lab=vss}
T {small, no DC current} 4200 804 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4700 742 0 0 {name=S14 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4720 712 4720 692 {lab=t14}
C {lab_pin.sym} 4720 692 0 1 {name=l144 lab=t14}
N 4680 742 4660 742 {lab=sel14}
C {lab_pin.sym} 4660 742 0 0 {name=l145 lab=sel14}
N 4720 772 4720 792 {lab=spp}
C {lab_pin.sym} 4720 792 0 1 {name=l146 lab=spp}
N 4720 742 4820 742 {lab=vss}
C {lab_pin.sym} 4820 742 0 1 {name=l147 lab=vss}
T {small, no DC current} 4640 804 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5140 742 0 0 {name=S15 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5160 712 5160 692 {lab=t15}
C {lab_pin.sym} 5160 692 0 1 {name=l148 lab=t15}
N 5120 742 5100 742 {lab=sel15}
C {lab_pin.sym} 5100 742 0 0 {name=l149 lab=sel15}
N 5160 772 5160 792 {lab=spp}
C {lab_pin.sym} 5160 792 0 1 {name=l150 lab=spp}
N 5160 742 5260 742 {lab=vss}
C {lab_pin.sym} 5260 742 0 1 {name=l151 lab=vss}
T {small, no DC current} 5080 804 0 0 0.25 0.25 {layer=8}
