v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Golden-ratio ladder and six tap pairs} -400 -460 0 0 0.6 0.6 {}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -360 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -360 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -360 120 0 0 {name=p4 lab=i0}
C {iopin.sym} -360 160 0 0 {name=p5 lab=i1}
C {iopin.sym} -360 200 0 0 {name=p6 lab=i2}
C {iopin.sym} -360 240 0 0 {name=p7 lab=i3}
C {iopin.sym} -360 280 0 0 {name=p8 lab=i4}
C {iopin.sym} -360 320 0 0 {name=p9 lab=i5}
C {iopin.sym} -360 360 0 0 {name=p10 lab=sp}
C {iopin.sym} -360 400 0 0 {name=p11 lab=sn}
C {iopin.sym} -360 440 0 0 {name=p12 lab=vss}
T {Every ladder unit is res_high_po_5p73 of L = 24.6 um, 1.47 kohm, sized for matching.
Its sigma is about 0.2 %: the body gives 0.17 % (2.06 %um / sqrt(W L)) and the heads,
4 % of R at 6.3 %um^0.5 / sqrt(W), give 0.1 %. Tap 5 then moves about 0.02 dB sigma.} -60 -160 0 0 0.3 0.3 {layer=8}
T {ladder positive line, series R} -60 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 120 0 0 {name=RP1 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 60 150 60 170 {lab=inp}
C {lab_pin.sym} 60 170 0 1 {name=l1 lab=inp}
N 60 90 60 70 {lab=tp1}
C {lab_pin.sym} 60 70 0 1 {name=l2 lab=tp1}
N 40 120 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 120 0 0 {name=RP2 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 500 150 500 170 {lab=tp1}
C {lab_pin.sym} 500 170 0 1 {name=l4 lab=tp1}
N 500 90 500 70 {lab=tp2}
C {lab_pin.sym} 500 70 0 1 {name=l5 lab=tp2}
N 480 120 460 120 {lab=vss}
C {lab_pin.sym} 460 120 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 120 0 0 {name=RP3 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 940 150 940 170 {lab=tp2}
C {lab_pin.sym} 940 170 0 1 {name=l7 lab=tp2}
N 940 90 940 70 {lab=tp3}
C {lab_pin.sym} 940 70 0 1 {name=l8 lab=tp3}
N 920 120 900 120 {lab=vss}
C {lab_pin.sym} 900 120 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 120 0 0 {name=RP4 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1380 150 1380 170 {lab=tp3}
C {lab_pin.sym} 1380 170 0 1 {name=l10 lab=tp3}
N 1380 90 1380 70 {lab=tp4}
C {lab_pin.sym} 1380 70 0 1 {name=l11 lab=tp4}
N 1360 120 1340 120 {lab=vss}
C {lab_pin.sym} 1340 120 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 320 0 0 {name=RP5 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 60 350 60 370 {lab=tp4}
C {lab_pin.sym} 60 370 0 1 {name=l13 lab=tp4}
N 60 290 60 270 {lab=tp5}
C {lab_pin.sym} 60 270 0 1 {name=l14 lab=tp5}
N 40 320 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l15 lab=vss}
T {ladder negative line, series R} 1820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 120 0 0 {name=RN1 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 150 1940 170 {lab=inn}
C {lab_pin.sym} 1940 170 0 1 {name=l16 lab=inn}
N 1940 90 1940 70 {lab=tn1}
C {lab_pin.sym} 1940 70 0 1 {name=l17 lab=tn1}
N 1920 120 1900 120 {lab=vss}
C {lab_pin.sym} 1900 120 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 120 0 0 {name=RN2 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2380 150 2380 170 {lab=tn1}
C {lab_pin.sym} 2380 170 0 1 {name=l19 lab=tn1}
N 2380 90 2380 70 {lab=tn2}
C {lab_pin.sym} 2380 70 0 1 {name=l20 lab=tn2}
N 2360 120 2340 120 {lab=vss}
C {lab_pin.sym} 2340 120 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2820 120 0 0 {name=RN3 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 2820 150 2820 170 {lab=tn2}
C {lab_pin.sym} 2820 170 0 1 {name=l22 lab=tn2}
N 2820 90 2820 70 {lab=tn3}
C {lab_pin.sym} 2820 70 0 1 {name=l23 lab=tn3}
N 2800 120 2780 120 {lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3260 120 0 0 {name=RN4 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3260 150 3260 170 {lab=tn3}
C {lab_pin.sym} 3260 170 0 1 {name=l25 lab=tn3}
N 3260 90 3260 70 {lab=tn4}
C {lab_pin.sym} 3260 70 0 1 {name=l26 lab=tn4}
N 3240 120 3220 120 {lab=vss}
C {lab_pin.sym} 3220 120 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1940 320 0 0 {name=RN5 L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1940 350 1940 370 {lab=tn4}
C {lab_pin.sym} 1940 370 0 1 {name=l28 lab=tn4}
N 1940 290 1940 270 {lab=tn5}
C {lab_pin.sym} 1940 270 0 1 {name=l29 lab=tn5}
N 1920 320 1900 320 {lab=vss}
C {lab_pin.sym} 1900 320 0 0 {name=l30 lab=vss}
T {shunts, 2R across the lines at taps 1 to 4} 3700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 3820 120 0 0 {name=RS1A L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3820 150 3820 170 {lab=tp1}
C {lab_pin.sym} 3820 170 0 1 {name=l31 lab=tp1}
N 3820 90 3820 70 {lab=sh1}
C {lab_pin.sym} 3820 70 0 1 {name=l32 lab=sh1}
N 3800 120 3780 120 {lab=vss}
C {lab_pin.sym} 3780 120 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4260 120 0 0 {name=RS1B L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 4260 150 4260 170 {lab=sh1}
C {lab_pin.sym} 4260 170 0 1 {name=l34 lab=sh1}
N 4260 90 4260 70 {lab=tn1}
C {lab_pin.sym} 4260 70 0 1 {name=l35 lab=tn1}
N 4240 120 4220 120 {lab=vss}
C {lab_pin.sym} 4220 120 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4700 120 0 0 {name=RS2A L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 4700 150 4700 170 {lab=tp2}
C {lab_pin.sym} 4700 170 0 1 {name=l37 lab=tp2}
N 4700 90 4700 70 {lab=sh2}
C {lab_pin.sym} 4700 70 0 1 {name=l38 lab=sh2}
N 4680 120 4660 120 {lab=vss}
C {lab_pin.sym} 4660 120 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 5140 120 0 0 {name=RS2B L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 5140 150 5140 170 {lab=sh2}
C {lab_pin.sym} 5140 170 0 1 {name=l40 lab=sh2}
N 5140 90 5140 70 {lab=tn2}
C {lab_pin.sym} 5140 70 0 1 {name=l41 lab=tn2}
N 5120 120 5100 120 {lab=vss}
C {lab_pin.sym} 5100 120 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3820 320 0 0 {name=RS3A L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 3820 350 3820 370 {lab=tp3}
C {lab_pin.sym} 3820 370 0 1 {name=l43 lab=tp3}
N 3820 290 3820 270 {lab=sh3}
C {lab_pin.sym} 3820 270 0 1 {name=l44 lab=sh3}
N 3800 320 3780 320 {lab=vss}
C {lab_pin.sym} 3780 320 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4260 320 0 0 {name=RS3B L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 4260 350 4260 370 {lab=sh3}
C {lab_pin.sym} 4260 370 0 1 {name=l46 lab=sh3}
N 4260 290 4260 270 {lab=tn3}
C {lab_pin.sym} 4260 270 0 1 {name=l47 lab=tn3}
N 4240 320 4220 320 {lab=vss}
C {lab_pin.sym} 4220 320 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 4700 320 0 0 {name=RS4A L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 4700 350 4700 370 {lab=tp4}
C {lab_pin.sym} 4700 370 0 1 {name=l49 lab=tp4}
N 4700 290 4700 270 {lab=sh4}
C {lab_pin.sym} 4700 270 0 1 {name=l50 lab=sh4}
N 4680 320 4660 320 {lab=vss}
C {lab_pin.sym} 4660 320 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 5140 320 0 0 {name=RS4B L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 5140 350 5140 370 {lab=sh4}
C {lab_pin.sym} 5140 370 0 1 {name=l52 lab=sh4}
N 5140 290 5140 270 {lab=tn4}
C {lab_pin.sym} 5140 270 0 1 {name=l53 lab=tn4}
N 5120 320 5100 320 {lab=vss}
C {lab_pin.sym} 5100 320 0 0 {name=l54 lab=vss}
T {last shunt 0.5R per side, centre at vcm} -60 560 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 680 0 0 {name=RT5A L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 60 710 60 730 {lab=tp5}
C {lab_pin.sym} 60 730 0 1 {name=l55 lab=tp5}
N 60 650 60 630 {lab=vcm}
C {lab_pin.sym} 60 630 0 1 {name=l56 lab=vcm}
N 40 680 20 680 {lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 680 0 0 {name=RT5B L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 500 710 500 730 {lab=tp5}
C {lab_pin.sym} 500 730 0 1 {name=l58 lab=tp5}
N 500 650 500 630 {lab=vcm}
C {lab_pin.sym} 500 630 0 1 {name=l59 lab=vcm}
N 480 680 460 680 {lab=vss}
C {lab_pin.sym} 460 680 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 680 0 0 {name=RT5C L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 940 710 940 730 {lab=tn5}
C {lab_pin.sym} 940 730 0 1 {name=l61 lab=tn5}
N 940 650 940 630 {lab=vcm}
C {lab_pin.sym} 940 630 0 1 {name=l62 lab=vcm}
N 920 680 900 680 {lab=vss}
C {lab_pin.sym} 900 680 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 680 0 0 {name=RT5D L=24.6 model=res_high_po_5p73 mult=1 spiceprefix=X}
N 1380 710 1380 730 {lab=tn5}
C {lab_pin.sym} 1380 730 0 1 {name=l64 lab=tn5}
N 1380 650 1380 630 {lab=vcm}
C {lab_pin.sym} 1380 630 0 1 {name=l65 lab=vcm}
N 1360 680 1340 680 {lab=vss}
C {lab_pin.sym} 1340 680 0 0 {name=l66 lab=vss}
T {tap 0 pair, flicker area, sixteen fingers for a common-centroid split, low threshold for the input common-mode range} 1820 560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 680 0 0 {name=M0P W=96 L=0.94 nf=16 ad=13.92 as=13.92 pd=201.28 ps=201.28 nrd='0.14/96' nrs='0.14/96' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1960 650 1960 630 {lab=sp}
C {lab_pin.sym} 1960 630 0 1 {name=l67 lab=sp}
N 1920 680 1900 680 {lab=inp}
C {lab_pin.sym} 1900 680 0 0 {name=l68 lab=inp}
N 1960 710 1960 730 {lab=i0}
C {lab_pin.sym} 1960 730 0 1 {name=l69 lab=i0}
N 1960 680 2060 680 {lab=vss}
C {lab_pin.sym} 2060 680 0 1 {name=l70 lab=vss}
T {90 um2, weak inversion at 12 uA, flicker 0.4 nV at 1 MHz} 1880 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 680 0 0 {name=M0N W=96 L=0.94 nf=16 ad=13.92 as=13.92 pd=201.28 ps=201.28 nrd='0.14/96' nrs='0.14/96' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 650 2400 630 {lab=sn}
C {lab_pin.sym} 2400 630 0 1 {name=l71 lab=sn}
N 2360 680 2340 680 {lab=inn}
C {lab_pin.sym} 2340 680 0 0 {name=l72 lab=inn}
N 2400 710 2400 730 {lab=i0}
C {lab_pin.sym} 2400 730 0 1 {name=l73 lab=i0}
N 2400 680 2500 680 {lab=vss}
C {lab_pin.sym} 2500 680 0 1 {name=l74 lab=vss}
T {90 um2, weak inversion at 12 uA, flicker 0.4 nV at 1 MHz} 2320 742 0 0 0.25 0.25 {layer=8}
T {taps 1 to 5, low threshold, same W/L as tap 0 so that gm/Id matches between taps} 2820 560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 680 0 0 {name=M1P W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2960 650 2960 630 {lab=sp}
C {lab_pin.sym} 2960 630 0 1 {name=l75 lab=sp}
N 2920 680 2900 680 {lab=tp1}
C {lab_pin.sym} 2900 680 0 0 {name=l76 lab=tp1}
N 2960 710 2960 730 {lab=i1}
C {lab_pin.sym} 2960 730 0 1 {name=l77 lab=i1}
N 2960 680 3060 680 {lab=vss}
C {lab_pin.sym} 3060 680 0 1 {name=l78 lab=vss}
T {27 um2 for matching} 2880 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 680 0 0 {name=M1N W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3400 650 3400 630 {lab=sn}
C {lab_pin.sym} 3400 630 0 1 {name=l79 lab=sn}
N 3360 680 3340 680 {lab=tn1}
C {lab_pin.sym} 3340 680 0 0 {name=l80 lab=tn1}
N 3400 710 3400 730 {lab=i1}
C {lab_pin.sym} 3400 730 0 1 {name=l81 lab=i1}
N 3400 680 3500 680 {lab=vss}
C {lab_pin.sym} 3500 680 0 1 {name=l82 lab=vss}
T {27 um2 for matching} 3320 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 680 0 0 {name=M2P W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3840 650 3840 630 {lab=sp}
C {lab_pin.sym} 3840 630 0 1 {name=l83 lab=sp}
N 3800 680 3780 680 {lab=tp2}
C {lab_pin.sym} 3780 680 0 0 {name=l84 lab=tp2}
N 3840 710 3840 730 {lab=i2}
C {lab_pin.sym} 3840 730 0 1 {name=l85 lab=i2}
N 3840 680 3940 680 {lab=vss}
C {lab_pin.sym} 3940 680 0 1 {name=l86 lab=vss}
T {27 um2 for matching} 3760 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 680 0 0 {name=M2N W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4280 650 4280 630 {lab=sn}
C {lab_pin.sym} 4280 630 0 1 {name=l87 lab=sn}
N 4240 680 4220 680 {lab=tn2}
C {lab_pin.sym} 4220 680 0 0 {name=l88 lab=tn2}
N 4280 710 4280 730 {lab=i2}
C {lab_pin.sym} 4280 730 0 1 {name=l89 lab=i2}
N 4280 680 4380 680 {lab=vss}
C {lab_pin.sym} 4380 680 0 1 {name=l90 lab=vss}
T {27 um2 for matching} 4200 742 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 880 0 0 {name=M3P W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2960 850 2960 830 {lab=sp}
C {lab_pin.sym} 2960 830 0 1 {name=l91 lab=sp}
N 2920 880 2900 880 {lab=tp3}
C {lab_pin.sym} 2900 880 0 0 {name=l92 lab=tp3}
N 2960 910 2960 930 {lab=i3}
C {lab_pin.sym} 2960 930 0 1 {name=l93 lab=i3}
N 2960 880 3060 880 {lab=vss}
C {lab_pin.sym} 3060 880 0 1 {name=l94 lab=vss}
T {27 um2 for matching} 2880 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 880 0 0 {name=M3N W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3400 850 3400 830 {lab=sn}
C {lab_pin.sym} 3400 830 0 1 {name=l95 lab=sn}
N 3360 880 3340 880 {lab=tn3}
C {lab_pin.sym} 3340 880 0 0 {name=l96 lab=tn3}
N 3400 910 3400 930 {lab=i3}
C {lab_pin.sym} 3400 930 0 1 {name=l97 lab=i3}
N 3400 880 3500 880 {lab=vss}
C {lab_pin.sym} 3500 880 0 1 {name=l98 lab=vss}
T {27 um2 for matching} 3320 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 880 0 0 {name=M4P W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3840 850 3840 830 {lab=sp}
C {lab_pin.sym} 3840 830 0 1 {name=l99 lab=sp}
N 3800 880 3780 880 {lab=tp4}
C {lab_pin.sym} 3780 880 0 0 {name=l100 lab=tp4}
N 3840 910 3840 930 {lab=i4}
C {lab_pin.sym} 3840 930 0 1 {name=l101 lab=i4}
N 3840 880 3940 880 {lab=vss}
C {lab_pin.sym} 3940 880 0 1 {name=l102 lab=vss}
T {27 um2 for matching} 3760 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 880 0 0 {name=M4N W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4280 850 4280 830 {lab=sn}
C {lab_pin.sym} 4280 830 0 1 {name=l103 lab=sn}
N 4240 880 4220 880 {lab=tn4}
C {lab_pin.sym} 4220 880 0 0 {name=l104 lab=tn4}
N 4280 910 4280 930 {lab=i4}
C {lab_pin.sym} 4280 930 0 1 {name=l105 lab=i4}
N 4280 880 4380 880 {lab=vss}
C {lab_pin.sym} 4380 880 0 1 {name=l106 lab=vss}
T {27 um2 for matching} 4200 942 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 1080 0 0 {name=M5P W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2960 1050 2960 1030 {lab=sp}
C {lab_pin.sym} 2960 1030 0 1 {name=l107 lab=sp}
N 2920 1080 2900 1080 {lab=tp5}
C {lab_pin.sym} 2900 1080 0 0 {name=l108 lab=tp5}
N 2960 1110 2960 1130 {lab=i5}
C {lab_pin.sym} 2960 1130 0 1 {name=l109 lab=i5}
N 2960 1080 3060 1080 {lab=vss}
C {lab_pin.sym} 3060 1080 0 1 {name=l110 lab=vss}
T {27 um2 for matching} 2880 1142 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 1080 0 0 {name=M5N W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 nrd='0.14/52' nrs='0.14/52' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3400 1050 3400 1030 {lab=sn}
C {lab_pin.sym} 3400 1030 0 1 {name=l111 lab=sn}
N 3360 1080 3340 1080 {lab=tn5}
C {lab_pin.sym} 3340 1080 0 0 {name=l112 lab=tn5}
N 3400 1110 3400 1130 {lab=i5}
C {lab_pin.sym} 3400 1130 0 1 {name=l113 lab=i5}
N 3400 1080 3500 1080 {lab=vss}
C {lab_pin.sym} 3500 1080 0 1 {name=l114 lab=vss}
T {27 um2 for matching} 3320 1142 0 0 0.25 0.25 {layer=8}
T {neutralisers: taps 0 to 2 cross-coupled into the far summing node, drain and source on it} 1820 1160 0 0 0.5 0.5 {}
T {An off upper tap's gate-drain capacitance feeds the input into sp and sn above the gain that tap 5 sets
at the window bottom. Each neutraliser is off, and its two overlaps on half the pair's fingers match
the pair device's gate-drain capacitance, overlap and intrinsic, at the window bottom (AC of the kit
model at that bias, tt: 36.1 against 34.8 fF at tap 0, 16.5 and 17.4 against 16.3 fF at taps 1 and 2).
Taps 3 and 4 are left, 25 dB and more down: neutralising them too gains 0.2 dB at 10 MHz.} 1820 1220 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 1420 0 0 {name=MX0P W=48 L=0.94 nf=8 ad=6.96 as=6.96 pd=100.64 ps=100.64 nrd='0.14/48' nrs='0.14/48' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1960 1390 1960 1370 {lab=sn}
C {lab_pin.sym} 1960 1370 0 1 {name=lMX0Pd lab=sn}
N 1920 1420 1900 1420 {lab=inp}
C {lab_pin.sym} 1900 1420 0 0 {name=lMX0Pg lab=inp}
N 1960 1450 1960 1470 {lab=sn}
C {lab_pin.sym} 1960 1470 0 1 {name=lMX0Ps lab=sn}
N 1960 1420 2060 1420 {lab=vss}
C {lab_pin.sym} 2060 1420 0 1 {name=lMX0Pb lab=vss}
T {35 fF against M0P's 36 fF} 1880 1482 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1420 0 0 {name=MX0N W=48 L=0.94 nf=8 ad=6.96 as=6.96 pd=100.64 ps=100.64 nrd='0.14/48' nrs='0.14/48' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2400 1390 2400 1370 {lab=sp}
C {lab_pin.sym} 2400 1370 0 1 {name=lMX0Nd lab=sp}
N 2360 1420 2340 1420 {lab=inn}
C {lab_pin.sym} 2340 1420 0 0 {name=lMX0Ng lab=inn}
N 2400 1450 2400 1470 {lab=sp}
C {lab_pin.sym} 2400 1470 0 1 {name=lMX0Ns lab=sp}
N 2400 1420 2500 1420 {lab=vss}
C {lab_pin.sym} 2500 1420 0 1 {name=lMX0Nb lab=vss}
T {35 fF against M0P's 36 fF} 2320 1482 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 1420 0 0 {name=MX1P W=26 L=0.52 nf=4 ad=3.77 as=3.77 pd=54.32 ps=54.32 nrd='0.14/26' nrs='0.14/26' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2960 1390 2960 1370 {lab=sn}
C {lab_pin.sym} 2960 1370 0 1 {name=lMX1Pd lab=sn}
N 2920 1420 2900 1420 {lab=tp1}
C {lab_pin.sym} 2900 1420 0 0 {name=lMX1Pg lab=tp1}
N 2960 1450 2960 1470 {lab=sn}
C {lab_pin.sym} 2960 1470 0 1 {name=lMX1Ps lab=sn}
N 2960 1420 3060 1420 {lab=vss}
C {lab_pin.sym} 3060 1420 0 1 {name=lMX1Pb lab=vss}
T {16 fF against M1P's 16 fF} 2880 1482 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 1420 0 0 {name=MX1N W=26 L=0.52 nf=4 ad=3.77 as=3.77 pd=54.32 ps=54.32 nrd='0.14/26' nrs='0.14/26' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3400 1390 3400 1370 {lab=sp}
C {lab_pin.sym} 3400 1370 0 1 {name=lMX1Nd lab=sp}
N 3360 1420 3340 1420 {lab=tn1}
C {lab_pin.sym} 3340 1420 0 0 {name=lMX1Ng lab=tn1}
N 3400 1450 3400 1470 {lab=sp}
C {lab_pin.sym} 3400 1470 0 1 {name=lMX1Ns lab=sp}
N 3400 1420 3500 1420 {lab=vss}
C {lab_pin.sym} 3500 1420 0 1 {name=lMX1Nb lab=vss}
T {16 fF against M1P's 16 fF} 3320 1482 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 1420 0 0 {name=MX2P W=26 L=0.52 nf=4 ad=3.77 as=3.77 pd=54.32 ps=54.32 nrd='0.14/26' nrs='0.14/26' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3840 1390 3840 1370 {lab=sn}
C {lab_pin.sym} 3840 1370 0 1 {name=lMX2Pd lab=sn}
N 3800 1420 3780 1420 {lab=tp2}
C {lab_pin.sym} 3780 1420 0 0 {name=lMX2Pg lab=tp2}
N 3840 1450 3840 1470 {lab=sn}
C {lab_pin.sym} 3840 1470 0 1 {name=lMX2Ps lab=sn}
N 3840 1420 3940 1420 {lab=vss}
C {lab_pin.sym} 3940 1420 0 1 {name=lMX2Pb lab=vss}
T {16 fF against M2P's 17 fF} 3760 1482 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 1420 0 0 {name=MX2N W=26 L=0.52 nf=4 ad=3.77 as=3.77 pd=54.32 ps=54.32 nrd='0.14/26' nrs='0.14/26' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4280 1390 4280 1370 {lab=sp}
C {lab_pin.sym} 4280 1370 0 1 {name=lMX2Nd lab=sp}
N 4240 1420 4220 1420 {lab=tn2}
C {lab_pin.sym} 4220 1420 0 0 {name=lMX2Ng lab=tn2}
N 4280 1450 4280 1470 {lab=sp}
C {lab_pin.sym} 4280 1470 0 1 {name=lMX2Ns lab=sp}
N 4280 1420 4380 1420 {lab=vss}
C {lab_pin.sym} 4380 1420 0 1 {name=lMX2Nb lab=vss}
T {16 fF against M2P's 17 fF} 4200 1482 0 0 0.25 0.25 {layer=8}
