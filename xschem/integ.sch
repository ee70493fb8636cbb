v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {Loop integrator: differential RC integrator on a folded-cascode two-stage op-amp} -400 -460 0 0 0.6 0.6 {}
T {Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=dp}
C {iopin.sym} -360 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -360 160 0 0 {name=p5 lab=vc}
C {iopin.sym} -360 200 0 0 {name=p6 lab=nb}
C {iopin.sym} -360 240 0 0 {name=p7 lab=pb}
T {inverting side: dp to summing node, Cint and Rcomp to vc} -60 0 0 0 0.5 0.5 {}
T {Rint and the detector's own 250 kohm in series, times Cint, make 0.32 us. With the detector's 25 mV per
unit of relative amplitude and 42 dB/V that puts the loop's unity gain at 50 kHz at ss_cold.
Rcomp*Cint is 0.46 us, the detector's first pole under this load. Both are 128.6 kohm segments.} -60 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 186 0 0 {name=RIP1 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 216 60 236 {lab=dp}
C {lab_pin.sym} 60 236 0 1 {name=l1 lab=dp}
N 60 156 60 136 {lab=ri1}
C {lab_pin.sym} 60 136 0 1 {name=l2 lab=ri1}
N 40 186 20 186 {lab=vss}
C {lab_pin.sym} 20 186 0 0 {name=l3 lab=vss}
T {Rint 386 kohm} 0 248 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 186 0 0 {name=RIP2 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 216 500 236 {lab=ri1}
C {lab_pin.sym} 500 236 0 1 {name=l4 lab=ri1}
N 500 156 500 136 {lab=ri2}
C {lab_pin.sym} 500 136 0 1 {name=l5 lab=ri2}
N 480 186 460 186 {lab=vss}
C {lab_pin.sym} 460 186 0 0 {name=l6 lab=vss}
T {Rint 386 kohm} 440 248 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 186 0 0 {name=RIP3 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 216 940 236 {lab=ri2}
C {lab_pin.sym} 940 236 0 1 {name=l7 lab=ri2}
N 940 156 940 136 {lab=nm}
C {lab_pin.sym} 940 136 0 1 {name=l8 lab=nm}
N 920 186 900 186 {lab=vss}
C {lab_pin.sym} 900 186 0 0 {name=l9 lab=vss}
T {Rint 386 kohm} 880 248 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 186 0 0 {name=CIP W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 156 1380 136 {lab=nm}
C {lab_pin.sym} 1380 136 0 1 {name=l10 lab=nm}
N 1380 216 1380 236 {lab=zm}
C {lab_pin.sym} 1380 236 0 1 {name=l11 lab=zm}
T {Cint 0.51 pF} 1320 248 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 386 0 0 {name=RZP1 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 416 60 436 {lab=zm}
C {lab_pin.sym} 60 436 0 1 {name=l12 lab=zm}
N 60 356 60 336 {lab=rz1}
C {lab_pin.sym} 60 336 0 1 {name=l13 lab=rz1}
N 40 386 20 386 {lab=vss}
C {lab_pin.sym} 20 386 0 0 {name=l14 lab=vss}
T {Rcomp 900 kohm} 0 448 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 386 0 0 {name=RZP2 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 416 500 436 {lab=rz1}
C {lab_pin.sym} 500 436 0 1 {name=l15 lab=rz1}
N 500 356 500 336 {lab=rz2}
C {lab_pin.sym} 500 336 0 1 {name=l16 lab=rz2}
N 480 386 460 386 {lab=vss}
C {lab_pin.sym} 460 386 0 0 {name=l17 lab=vss}
T {Rcomp 900 kohm} 440 448 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 386 0 0 {name=RZP3 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 416 940 436 {lab=rz2}
C {lab_pin.sym} 940 436 0 1 {name=l18 lab=rz2}
N 940 356 940 336 {lab=rz3}
C {lab_pin.sym} 940 336 0 1 {name=l19 lab=rz3}
N 920 386 900 386 {lab=vss}
C {lab_pin.sym} 900 386 0 0 {name=l20 lab=vss}
T {Rcomp 900 kohm} 880 448 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 386 0 0 {name=RZP4 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 416 1380 436 {lab=rz3}
C {lab_pin.sym} 1380 436 0 1 {name=l21 lab=rz3}
N 1380 356 1380 336 {lab=rz4}
C {lab_pin.sym} 1380 336 0 1 {name=l22 lab=rz4}
N 1360 386 1340 386 {lab=vss}
C {lab_pin.sym} 1340 386 0 0 {name=l23 lab=vss}
T {Rcomp 900 kohm} 1320 448 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 586 0 0 {name=RZP5 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 616 60 636 {lab=rz4}
C {lab_pin.sym} 60 636 0 1 {name=l24 lab=rz4}
N 60 556 60 536 {lab=rz5}
C {lab_pin.sym} 60 536 0 1 {name=l25 lab=rz5}
N 40 586 20 586 {lab=vss}
C {lab_pin.sym} 20 586 0 0 {name=l26 lab=vss}
T {Rcomp 900 kohm} 0 648 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 586 0 0 {name=RZP6 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 616 500 636 {lab=rz5}
C {lab_pin.sym} 500 636 0 1 {name=l27 lab=rz5}
N 500 556 500 536 {lab=rz6}
C {lab_pin.sym} 500 536 0 1 {name=l28 lab=rz6}
N 480 586 460 586 {lab=vss}
C {lab_pin.sym} 460 586 0 0 {name=l29 lab=vss}
T {Rcomp 900 kohm} 440 648 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 586 0 0 {name=RZP7 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 616 940 636 {lab=rz6}
C {lab_pin.sym} 940 636 0 1 {name=l30 lab=rz6}
N 940 556 940 536 {lab=vc}
C {lab_pin.sym} 940 536 0 1 {name=l31 lab=vc}
N 920 586 900 586 {lab=vss}
C {lab_pin.sym} 900 586 0 0 {name=l32 lab=vss}
T {Rcomp 900 kohm} 880 648 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 586 0 0 {name=CFP W=11.2 L=11.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1380 556 1380 536 {lab=zm}
C {lab_pin.sym} 1380 536 0 1 {name=l33 lab=zm}
N 1380 616 1380 636 {lab=vc}
C {lab_pin.sym} 1380 636 0 1 {name=l34 lab=vc}
T {0.25 pF lead for the input pair's 0.6 pF, a pole at 0.7 MHz with
Rcomp} 1320 648 0 0 0.25 0.25 {layer=8}
T {non-inverting side: same network to vss} 1820 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 120 0 0 {name=RIN1 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 150 1940 170 {lab=dn}
C {lab_pin.sym} 1940 170 0 1 {name=l35 lab=dn}
N 1940 90 1940 70 {lab=si1}
C {lab_pin.sym} 1940 70 0 1 {name=l36 lab=si1}
N 1920 120 1900 120 {lab=vss}
C {lab_pin.sym} 1900 120 0 0 {name=l37 lab=vss}
T {copy of Rint} 1880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 120 0 0 {name=RIN2 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 150 2380 170 {lab=si1}
C {lab_pin.sym} 2380 170 0 1 {name=l38 lab=si1}
N 2380 90 2380 70 {lab=si2}
C {lab_pin.sym} 2380 70 0 1 {name=l39 lab=si2}
N 2360 120 2340 120 {lab=vss}
C {lab_pin.sym} 2340 120 0 0 {name=l40 lab=vss}
T {copy of Rint} 2320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 120 0 0 {name=RIN3 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 150 2820 170 {lab=si2}
C {lab_pin.sym} 2820 170 0 1 {name=l41 lab=si2}
N 2820 90 2820 70 {lab=np}
C {lab_pin.sym} 2820 70 0 1 {name=l42 lab=np}
N 2800 120 2780 120 {lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l43 lab=vss}
T {copy of Rint} 2760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 120 0 0 {name=CIN W=15.8 L=15.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3260 90 3260 70 {lab=np}
C {lab_pin.sym} 3260 70 0 1 {name=l44 lab=np}
N 3260 150 3260 170 {lab=zp}
C {lab_pin.sym} 3260 170 0 1 {name=l45 lab=zp}
T {copy of Cint} 3200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 320 0 0 {name=RZN1 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 350 1940 370 {lab=zp}
C {lab_pin.sym} 1940 370 0 1 {name=l46 lab=zp}
N 1940 290 1940 270 {lab=sz1}
C {lab_pin.sym} 1940 270 0 1 {name=l47 lab=sz1}
N 1920 320 1900 320 {lab=vss}
C {lab_pin.sym} 1900 320 0 0 {name=l48 lab=vss}
T {copy of Rcomp} 1880 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 320 0 0 {name=RZN2 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 350 2380 370 {lab=sz1}
C {lab_pin.sym} 2380 370 0 1 {name=l49 lab=sz1}
N 2380 290 2380 270 {lab=sz2}
C {lab_pin.sym} 2380 270 0 1 {name=l50 lab=sz2}
N 2360 320 2340 320 {lab=vss}
C {lab_pin.sym} 2340 320 0 0 {name=l51 lab=vss}
T {copy of Rcomp} 2320 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 320 0 0 {name=RZN3 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 350 2820 370 {lab=sz2}
C {lab_pin.sym} 2820 370 0 1 {name=l52 lab=sz2}
N 2820 290 2820 270 {lab=sz3}
C {lab_pin.sym} 2820 270 0 1 {name=l53 lab=sz3}
N 2800 320 2780 320 {lab=vss}
C {lab_pin.sym} 2780 320 0 0 {name=l54 lab=vss}
T {copy of Rcomp} 2760 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 320 0 0 {name=RZN4 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 350 3260 370 {lab=sz3}
C {lab_pin.sym} 3260 370 0 1 {name=l55 lab=sz3}
N 3260 290 3260 270 {lab=sz4}
C {lab_pin.sym} 3260 270 0 1 {name=l56 lab=sz4}
N 3240 320 3220 320 {lab=vss}
C {lab_pin.sym} 3220 320 0 0 {name=l57 lab=vss}
T {copy of Rcomp} 3200 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 520 0 0 {name=RZN5 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 550 1940 570 {lab=sz4}
C {lab_pin.sym} 1940 570 0 1 {name=l58 lab=sz4}
N 1940 490 1940 470 {lab=sz5}
C {lab_pin.sym} 1940 470 0 1 {name=l59 lab=sz5}
N 1920 520 1900 520 {lab=vss}
C {lab_pin.sym} 1900 520 0 0 {name=l60 lab=vss}
T {copy of Rcomp} 1880 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 520 0 0 {name=RZN6 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 550 2380 570 {lab=sz5}
C {lab_pin.sym} 2380 570 0 1 {name=l61 lab=sz5}
N 2380 490 2380 470 {lab=sz6}
C {lab_pin.sym} 2380 470 0 1 {name=l62 lab=sz6}
N 2360 520 2340 520 {lab=vss}
C {lab_pin.sym} 2340 520 0 0 {name=l63 lab=vss}
T {copy of Rcomp} 2320 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 520 0 0 {name=RZN7 L=132 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 550 2820 570 {lab=sz6}
C {lab_pin.sym} 2820 570 0 1 {name=l64 lab=sz6}
N 2820 490 2820 470 {lab=vss}
C {lab_pin.sym} 2820 470 0 1 {name=l65 lab=vss}
N 2800 520 2780 520 {lab=vss}
C {lab_pin.sym} 2780 520 0 0 {name=l66 lab=vss}
T {copy of Rcomp} 2760 582 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 520 0 0 {name=CFN W=11.2 L=11.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3260 490 3260 470 {lab=zp}
C {lab_pin.sym} 3260 470 0 1 {name=l67 lab=zp}
N 3260 550 3260 570 {lab=vss}
C {lab_pin.sym} 3260 570 0 1 {name=l68 lab=vss}
T {copy of the lead} 3200 582 0 0 0.25 0.25 {layer=8}
T {bias: a low-density PMOS diode, so the output source saturates at 0.2 V} 3700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 120 0 0 {name=MB3 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3840 90 3840 70 {lab=pg}
C {lab_pin.sym} 3840 70 0 1 {name=l69 lab=pg}
N 3800 120 3780 120 {lab=nb}
C {lab_pin.sym} 3780 120 0 0 {name=l70 lab=nb}
N 3840 150 3840 170 {lab=vss}
C {lab_pin.sym} 3840 170 0 1 {name=l71 lab=vss}
N 3840 120 3940 120 {lab=vss}
C {lab_pin.sym} 3940 120 0 1 {name=l72 lab=vss}
T {quarter unit 2.5 uA} 3760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4260 120 0 0 {name=MB4 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 4280 150 4280 170 {lab=pg}
C {lab_pin.sym} 4280 170 0 1 {name=l73 lab=pg}
N 4240 120 4220 120 {lab=pg}
C {lab_pin.sym} 4220 120 0 0 {name=l74 lab=pg}
N 4280 90 4280 70 {lab=vdd}
C {lab_pin.sym} 4280 70 0 1 {name=l75 lab=vdd}
N 4280 120 4380 120 {lab=vdd}
C {lab_pin.sym} 4380 120 0 1 {name=l76 lab=vdd}
T {moderate inversion diode} 4200 182 0 0 0.25 0.25 {layer=8}
T {fold source bias, degenerated like the fold sources} 4700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 4820 120 0 0 {name=MB5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4840 90 4840 70 {lab=pf}
C {lab_pin.sym} 4840 70 0 1 {name=l77 lab=pf}
N 4800 120 4780 120 {lab=nb}
C {lab_pin.sym} 4780 120 0 0 {name=l78 lab=nb}
N 4840 150 4840 170 {lab=vss}
C {lab_pin.sym} 4840 170 0 1 {name=l79 lab=vss}
N 4840 120 4940 120 {lab=vss}
C {lab_pin.sym} 4940 120 0 1 {name=l80 lab=vss}
T {quarter unit 2.5 uA} 4760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5260 120 0 0 {name=MB6 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 5280 150 5280 170 {lab=pf}
C {lab_pin.sym} 5280 170 0 1 {name=l81 lab=pf}
N 5240 120 5220 120 {lab=pf}
C {lab_pin.sym} 5220 120 0 0 {name=l82 lab=pf}
N 5280 90 5280 70 {lab=sf}
C {lab_pin.sym} 5280 70 0 1 {name=l83 lab=sf}
N 5280 120 5380 120 {lab=vdd}
C {lab_pin.sym} 5380 120 0 1 {name=l84 lab=vdd}
T {half a fold source} 5200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5700 120 0 0 {name=RF1 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5700 150 5700 170 {lab=vdd}
C {lab_pin.sym} 5700 170 0 1 {name=l85 lab=vdd}
N 5700 90 5700 70 {lab=rf1}
C {lab_pin.sym} 5700 70 0 1 {name=l86 lab=rf1}
N 5680 120 5660 120 {lab=vss}
C {lab_pin.sym} 5660 120 0 0 {name=l87 lab=vss}
T {60 kohm, twice a fold resistor} 5640 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 6140 120 0 0 {name=RF2 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 6140 150 6140 170 {lab=rf1}
C {lab_pin.sym} 6140 170 0 1 {name=l88 lab=rf1}
N 6140 90 6140 70 {lab=rf2}
C {lab_pin.sym} 6140 70 0 1 {name=l89 lab=rf2}
N 6120 120 6100 120 {lab=vss}
C {lab_pin.sym} 6100 120 0 0 {name=l90 lab=vss}
T {60 kohm, twice a fold resistor} 6080 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 4820 320 0 0 {name=RF3 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 4820 350 4820 370 {lab=rf2}
C {lab_pin.sym} 4820 370 0 1 {name=l91 lab=rf2}
N 4820 290 4820 270 {lab=rf3}
C {lab_pin.sym} 4820 270 0 1 {name=l92 lab=rf3}
N 4800 320 4780 320 {lab=vss}
C {lab_pin.sym} 4780 320 0 0 {name=l93 lab=vss}
T {60 kohm, twice a fold resistor} 4760 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5260 320 0 0 {name=RF4 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5260 350 5260 370 {lab=rf3}
C {lab_pin.sym} 5260 370 0 1 {name=l94 lab=rf3}
N 5260 290 5260 270 {lab=sf}
C {lab_pin.sym} 5260 270 0 1 {name=l95 lab=sf}
N 5240 320 5220 320 {lab=vss}
C {lab_pin.sym} 5220 320 0 0 {name=l96 lab=vss}
T {60 kohm, twice a fold resistor} 5200 382 0 0 0.25 0.25 {layer=8}
T {cascode bias} -60 826 0 0 0.5 0.5 {}
T {The fold nodes sit one I*R below vdd, a bias current over poly, so their headroom holds at 1.62 V.} -60 860 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 968 0 0 {name=RB L=135 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 998 60 1018 {lab=vdd}
C {lab_pin.sym} 60 1018 0 1 {name=l97 lab=vdd}
N 60 938 60 918 {lab=sb}
C {lab_pin.sym} 60 918 0 1 {name=l98 lab=sb}
N 40 968 20 968 {lab=vss}
C {lab_pin.sym} 20 968 0 0 {name=l99 lab=vss}
T {0.33 V at 2.5 uA, degeneration plus 0.18 V} 0 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 968 0 0 {name=MB1 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 998 520 1018 {lab=vpc}
C {lab_pin.sym} 520 1018 0 1 {name=l100 lab=vpc}
N 480 968 460 968 {lab=vpc}
C {lab_pin.sym} 460 968 0 0 {name=l101 lab=vpc}
N 520 938 520 918 {lab=sb}
C {lab_pin.sym} 520 918 0 1 {name=l102 lab=sb}
N 520 968 620 968 {lab=vdd}
C {lab_pin.sym} 620 968 0 1 {name=l103 lab=vdd}
T {replica of the cascodes} 440 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 968 0 0 {name=MB2 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 938 960 918 {lab=vpc}
C {lab_pin.sym} 960 918 0 1 {name=l104 lab=vpc}
N 920 968 900 968 {lab=nb}
C {lab_pin.sym} 900 968 0 0 {name=l105 lab=nb}
N 960 998 960 1018 {lab=vss}
C {lab_pin.sym} 960 1018 0 1 {name=l106 lab=vss}
N 960 968 1060 968 {lab=vss}
C {lab_pin.sym} 1060 968 0 1 {name=l107 lab=vss}
T {quarter unit 2.5 uA} 880 1030 0 0 0.25 0.25 {layer=8}
T {input pair} 1380 826 0 0 0.5 0.5 {}
T {NMOS with its drains on the fold nodes near vdd, so the detector's 1.2 to 1.45 V output common mode
leaves it saturated at every corner. Its offset sits straight on the detector's small output.} 1380 860 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 990 0 0 {name=M1 W=32 L=4 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.32 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 960 1520 940 {lab=fb}
C {lab_pin.sym} 1520 940 0 1 {name=l108 lab=fb}
N 1480 990 1460 990 {lab=np}
C {lab_pin.sym} 1460 990 0 0 {name=l109 lab=np}
N 1520 1020 1520 1040 {lab=tail}
C {lab_pin.sym} 1520 1040 0 1 {name=l110 lab=tail}
N 1520 990 1620 990 {lab=vss}
C {lab_pin.sym} 1620 990 0 1 {name=l111 lab=vss}
T {area for 0.3 mV of VT sigma} 1440 1052 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1940 990 0 0 {name=M2 W=32 L=4 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.32 nrd='0.14/32' nrs='0.14/32' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 960 1960 940 {lab=fa}
C {lab_pin.sym} 1960 940 0 1 {name=l112 lab=fa}
N 1920 990 1900 990 {lab=nm}
C {lab_pin.sym} 1900 990 0 0 {name=l113 lab=nm}
N 1960 1020 1960 1040 {lab=tail}
C {lab_pin.sym} 1960 1040 0 1 {name=l114 lab=tail}
N 1960 990 2060 990 {lab=vss}
C {lab_pin.sym} 2060 990 0 1 {name=l115 lab=vss}
T {area for 0.3 mV of VT sigma} 1880 1052 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2380 990 0 0 {name=M5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 960 2400 940 {lab=tail}
C {lab_pin.sym} 2400 940 0 1 {name=l116 lab=tail}
N 2360 990 2340 990 {lab=nb}
C {lab_pin.sym} 2340 990 0 0 {name=l117 lab=nb}
N 2400 1020 2400 1040 {lab=vss}
C {lab_pin.sym} 2400 1040 0 1 {name=l118 lab=vss}
N 2400 990 2500 990 {lab=vss}
C {lab_pin.sym} 2500 990 0 1 {name=l119 lab=vss}
T {half unit 5 uA} 2320 1052 0 0 0.25 0.25 {layer=8}
T {fold sources and PMOS cascodes} 2820 826 0 0 0.5 0.5 {}
T {Degeneration cuts the fold sources' gm to a quarter, and with it their offset at the input.} 2820 860 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2940 968 0 0 {name=M3 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 nrd='0.14/40' nrs='0.14/40' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2960 998 2960 1018 {lab=fa}
C {lab_pin.sym} 2960 1018 0 1 {name=l120 lab=fa}
N 2920 968 2900 968 {lab=pf}
C {lab_pin.sym} 2900 968 0 0 {name=l121 lab=pf}
N 2960 938 2960 918 {lab=sa}
C {lab_pin.sym} 2960 918 0 1 {name=l122 lab=sa}
N 2960 968 3060 968 {lab=vdd}
C {lab_pin.sym} 3060 968 0 1 {name=l123 lab=vdd}
T {twice the diode, 5 uA} 2880 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3380 968 0 0 {name=M4 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 nrd='0.14/40' nrs='0.14/40' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3400 998 3400 1018 {lab=fb}
C {lab_pin.sym} 3400 1018 0 1 {name=l124 lab=fb}
N 3360 968 3340 968 {lab=pf}
C {lab_pin.sym} 3340 968 0 0 {name=l125 lab=pf}
N 3400 938 3400 918 {lab=sb4}
C {lab_pin.sym} 3400 918 0 1 {name=l126 lab=sb4}
N 3400 968 3500 968 {lab=vdd}
C {lab_pin.sym} 3500 968 0 1 {name=l127 lab=vdd}
T {twice the diode, 5 uA} 3320 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 3820 968 0 0 {name=RSA1 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 3820 998 3820 1018 {lab=vdd}
C {lab_pin.sym} 3820 1018 0 1 {name=l128 lab=vdd}
N 3820 938 3820 918 {lab=rsa}
C {lab_pin.sym} 3820 918 0 1 {name=l129 lab=rsa}
N 3800 968 3780 968 {lab=vss}
C {lab_pin.sym} 3780 968 0 0 {name=l130 lab=vss}
T {30 kohm, 0.15 V in two} 3760 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 4260 968 0 0 {name=RSA2 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 4260 998 4260 1018 {lab=rsa}
C {lab_pin.sym} 4260 1018 0 1 {name=l131 lab=rsa}
N 4260 938 4260 918 {lab=sa}
C {lab_pin.sym} 4260 918 0 1 {name=l132 lab=sa}
N 4240 968 4220 968 {lab=vss}
C {lab_pin.sym} 4220 968 0 0 {name=l133 lab=vss}
T {30 kohm, 0.15 V in two} 4200 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 2940 1168 0 0 {name=RSB1 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 2940 1198 2940 1218 {lab=vdd}
C {lab_pin.sym} 2940 1218 0 1 {name=l134 lab=vdd}
N 2940 1138 2940 1118 {lab=rsb}
C {lab_pin.sym} 2940 1118 0 1 {name=l135 lab=rsb}
N 2920 1168 2900 1168 {lab=vss}
C {lab_pin.sym} 2900 1168 0 0 {name=l136 lab=vss}
T {copy of XRSA1} 2880 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 3380 1168 0 0 {name=RSB2 L=62 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 3380 1198 3380 1218 {lab=rsb}
C {lab_pin.sym} 3380 1218 0 1 {name=l137 lab=rsb}
N 3380 1138 3380 1118 {lab=sb4}
C {lab_pin.sym} 3380 1118 0 1 {name=l138 lab=sb4}
N 3360 1168 3340 1168 {lab=vss}
C {lab_pin.sym} 3340 1168 0 0 {name=l139 lab=vss}
T {copy of XRSA2} 3320 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3820 1168 0 0 {name=M6 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3840 1198 3840 1218 {lab=x}
C {lab_pin.sym} 3840 1218 0 1 {name=l140 lab=x}
N 3800 1168 3780 1168 {lab=vpc}
C {lab_pin.sym} 3780 1168 0 0 {name=l141 lab=vpc}
N 3840 1138 3840 1118 {lab=fa}
C {lab_pin.sym} 3840 1118 0 1 {name=l142 lab=fa}
N 3840 1168 3940 1168 {lab=vdd}
C {lab_pin.sym} 3940 1168 0 1 {name=l143 lab=vdd}
T {matches the bias replica} 3760 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4260 1168 0 0 {name=M7 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 4280 1198 4280 1218 {lab=o1}
C {lab_pin.sym} 4280 1218 0 1 {name=l144 lab=o1}
N 4240 1168 4220 1168 {lab=vpc}
C {lab_pin.sym} 4220 1168 0 0 {name=l145 lab=vpc}
N 4280 1138 4280 1118 {lab=fb}
C {lab_pin.sym} 4280 1118 0 1 {name=l146 lab=fb}
N 4280 1168 4380 1168 {lab=vdd}
C {lab_pin.sym} 4380 1168 0 1 {name=l147 lab=vdd}
T {matches the bias replica} 4200 1230 0 0 0.25 0.25 {layer=8}
T {self-biased cascode mirror} 4700 826 0 0 0.5 0.5 {}
T {Degenerated for the same reason as the fold sources, which leaves their gate area small.} 4700 860 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 4820 968 0 0 {name=RM L=95 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 4820 998 4820 1018 {lab=x}
C {lab_pin.sym} 4820 1018 0 1 {name=l148 lab=x}
N 4820 938 4820 918 {lab=y}
C {lab_pin.sym} 4820 918 0 1 {name=l149 lab=y}
N 4800 968 4780 968 {lab=vss}
C {lab_pin.sym} 4780 968 0 0 {name=l150 lab=vss}
T {0.28 V at 3 uA, bottom devices saturated} 4760 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5260 968 0 0 {name=M8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5280 938 5280 918 {lab=y}
C {lab_pin.sym} 5280 918 0 1 {name=l151 lab=y}
N 5240 968 5220 968 {lab=x}
C {lab_pin.sym} 5220 968 0 0 {name=l152 lab=x}
N 5280 998 5280 1018 {lab=za}
C {lab_pin.sym} 5280 1018 0 1 {name=l153 lab=za}
N 5280 968 5380 968 {lab=vss}
C {lab_pin.sym} 5380 968 0 1 {name=l154 lab=vss}
T {cascode} 5200 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 5700 968 0 0 {name=M9 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/4' nrs='0.14/4' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 5720 938 5720 918 {lab=o1}
C {lab_pin.sym} 5720 918 0 1 {name=l155 lab=o1}
N 5680 968 5660 968 {lab=x}
C {lab_pin.sym} 5660 968 0 0 {name=l156 lab=x}
N 5720 998 5720 1018 {lab=zb}
C {lab_pin.sym} 5720 1018 0 1 {name=l157 lab=zb}
N 5720 968 5820 968 {lab=vss}
C {lab_pin.sym} 5820 968 0 1 {name=l158 lab=vss}
T {cascode} 5640 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 6140 968 0 0 {name=M10 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 6160 938 6160 918 {lab=za}
C {lab_pin.sym} 6160 918 0 1 {name=l159 lab=za}
N 6120 968 6100 968 {lab=y}
C {lab_pin.sym} 6100 968 0 0 {name=l160 lab=y}
N 6160 998 6160 1018 {lab=ra}
C {lab_pin.sym} 6160 1018 0 1 {name=l161 lab=ra}
N 6160 968 6260 968 {lab=vss}
C {lab_pin.sym} 6260 968 0 1 {name=l162 lab=vss}
T {small gate area keeps the mirror pole high} 6080 1030 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4820 1168 0 0 {name=M11 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4840 1138 4840 1118 {lab=zb}
C {lab_pin.sym} 4840 1118 0 1 {name=l163 lab=zb}
N 4800 1168 4780 1168 {lab=y}
C {lab_pin.sym} 4780 1168 0 0 {name=l164 lab=y}
N 4840 1198 4840 1218 {lab=rb}
C {lab_pin.sym} 4840 1218 0 1 {name=l165 lab=rb}
N 4840 1168 4940 1168 {lab=vss}
C {lab_pin.sym} 4940 1168 0 1 {name=l166 lab=vss}
T {small gate area keeps the mirror pole high} 4760 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5260 1168 0 0 {name=RMA1 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5260 1198 5260 1218 {lab=ra}
C {lab_pin.sym} 5260 1218 0 1 {name=l167 lab=ra}
N 5260 1138 5260 1118 {lab=rma1}
C {lab_pin.sym} 5260 1118 0 1 {name=l168 lab=rma1}
N 5240 1168 5220 1168 {lab=vss}
C {lab_pin.sym} 5220 1168 0 0 {name=l169 lab=vss}
T {60 kohm, 0.15 V in three} 5200 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5700 1168 0 0 {name=RMA2 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5700 1198 5700 1218 {lab=rma1}
C {lab_pin.sym} 5700 1218 0 1 {name=l170 lab=rma1}
N 5700 1138 5700 1118 {lab=rma2}
C {lab_pin.sym} 5700 1118 0 1 {name=l171 lab=rma2}
N 5680 1168 5660 1168 {lab=vss}
C {lab_pin.sym} 5660 1168 0 0 {name=l172 lab=vss}
T {60 kohm, 0.15 V in three} 5640 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 6140 1168 0 0 {name=RMA3 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 6140 1198 6140 1218 {lab=rma2}
C {lab_pin.sym} 6140 1218 0 1 {name=l173 lab=rma2}
N 6140 1138 6140 1118 {lab=vss}
C {lab_pin.sym} 6140 1118 0 1 {name=l174 lab=vss}
N 6120 1168 6100 1168 {lab=vss}
C {lab_pin.sym} 6100 1168 0 0 {name=l175 lab=vss}
T {60 kohm, 0.15 V in three} 6080 1230 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 4820 1368 0 0 {name=RMB1 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 4820 1398 4820 1418 {lab=rb}
C {lab_pin.sym} 4820 1418 0 1 {name=l176 lab=rb}
N 4820 1338 4820 1318 {lab=rmb1}
C {lab_pin.sym} 4820 1318 0 1 {name=l177 lab=rmb1}
N 4800 1368 4780 1368 {lab=vss}
C {lab_pin.sym} 4780 1368 0 0 {name=l178 lab=vss}
T {copy of XRMA1} 4760 1430 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5260 1368 0 0 {name=RMB2 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5260 1398 5260 1418 {lab=rmb1}
C {lab_pin.sym} 5260 1418 0 1 {name=l179 lab=rmb1}
N 5260 1338 5260 1318 {lab=rmb2}
C {lab_pin.sym} 5260 1318 0 1 {name=l180 lab=rmb2}
N 5240 1368 5220 1368 {lab=vss}
C {lab_pin.sym} 5220 1368 0 0 {name=l181 lab=vss}
T {copy of XRMA2} 5200 1430 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 5700 1368 0 0 {name=RMB3 L=84 model=res_high_po_1p41 mult=1 spiceprefix=X}
N 5700 1398 5700 1418 {lab=rmb2}
C {lab_pin.sym} 5700 1418 0 1 {name=l182 lab=rmb2}
N 5700 1338 5700 1318 {lab=vss}
C {lab_pin.sym} 5700 1318 0 1 {name=l183 lab=vss}
N 5680 1368 5660 1368 {lab=vss}
C {lab_pin.sym} 5660 1368 0 0 {name=l184 lab=vss}
T {copy of XRMA3} 5640 1430 0 0 0.25 0.25 {layer=8}
T {second stage, NMOS driver at the mirror's own gate level} -60 1608 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1728 0 0 {name=M12 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd='0.14/8' nrs='0.14/8' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 1698 80 1678 {lab=vc}
C {lab_pin.sym} 80 1678 0 1 {name=l185 lab=vc}
N 40 1728 20 1728 {lab=o1}
C {lab_pin.sym} 20 1728 0 0 {name=l186 lab=o1}
N 80 1758 80 1778 {lab=vss}
C {lab_pin.sym} 80 1778 0 1 {name=l187 lab=vss}
N 80 1728 180 1728 {lab=vss}
C {lab_pin.sym} 180 1728 0 1 {name=l188 lab=vss}
T {vgs near the mirror diode at 15 uA} 0 1790 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 1728 0 0 {name=M13 W=120 L=2 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.1 nrd='0.14/120' nrs='0.14/120' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 1758 520 1778 {lab=vc}
C {lab_pin.sym} 520 1778 0 1 {name=l189 lab=vc}
N 480 1728 460 1728 {lab=pg}
C {lab_pin.sym} 460 1728 0 0 {name=l190 lab=pg}
N 520 1698 520 1678 {lab=vdd}
C {lab_pin.sym} 520 1678 0 1 {name=l191 lab=vdd}
N 520 1728 620 1728 {lab=vdd}
C {lab_pin.sym} 620 1728 0 1 {name=l192 lab=vdd}
T {six diodes 15 uA, swings to 1.4 V} 440 1790 0 0 0.25 0.25 {layer=8}
T {Miller compensation with nulling resistor} 940 1608 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1728 0 0 {name=CC W=17.5 L=17.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1060 1698 1060 1678 {lab=cz}
C {lab_pin.sym} 1060 1678 0 1 {name=l193 lab=cz}
N 1060 1758 1060 1778 {lab=vc}
C {lab_pin.sym} 1060 1778 0 1 {name=l194 lab=vc}
T {0.6 pF Miller} 1000 1790 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1728 0 0 {name=RZ L=9 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1500 1758 1500 1778 {lab=o1}
C {lab_pin.sym} 1500 1778 0 1 {name=l195 lab=o1}
N 1500 1698 1500 1678 {lab=cz}
C {lab_pin.sym} 1500 1678 0 1 {name=l196 lab=cz}
N 1480 1728 1460 1728 {lab=vss}
C {lab_pin.sym} 1460 1728 0 0 {name=l197 lab=vss}
T {10 kohm nulls RHP zero} 1440 1790 0 0 0.25 0.25 {layer=8}
T {clamp levels} -60 2000 0 0 0.5 0.5 {}
T {A quarter unit into high_po poly: vbg times a poly ratio, so the levels stay put over process.} -60 2034 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 60 2160 0 0 {name=CR W=20 L=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 80 2130 80 2110 {lab=vdd}
C {lab_pin.sym} 80 2110 0 1 {name=l198 lab=vdd}
N 80 2190 80 2210 {lab=vh}
C {lab_pin.sym} 80 2210 0 1 {name=l199 lab=vh}
N 40 2160 20 2160 {lab=pg}
C {lab_pin.sym} 20 2160 0 0 {name=l200 lab=pg}
N 80 2160 180 2160 {lab=vdd}
C {lab_pin.sym} 180 2160 0 1 {name=l201 lab=vdd}
T {copy of MB4, 2.7 uA} 0 2222 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 2160 0 0 {name=RH1 L=102.0 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 2130 500 2110 {lab=vh}
C {lab_pin.sym} 500 2110 0 1 {name=l202 lab=vh}
N 500 2190 500 2210 {lab=rh1}
C {lab_pin.sym} 500 2210 0 1 {name=l203 lab=rh1}
N 480 2160 460 2160 {lab=vss}
C {lab_pin.sym} 460 2160 0 0 {name=l204 lab=vss}
T {vh 1.36 V, 100 kohm} 440 2222 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2160 0 0 {name=RH2 L=102.0 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 2130 940 2110 {lab=rh1}
C {lab_pin.sym} 940 2110 0 1 {name=l205 lab=rh1}
N 940 2190 940 2210 {lab=rh2}
C {lab_pin.sym} 940 2210 0 1 {name=l206 lab=rh2}
N 920 2160 900 2160 {lab=vss}
C {lab_pin.sym} 900 2160 0 0 {name=l207 lab=vss}
T {100 kohm} 880 2222 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 2160 0 0 {name=RH3 L=102.0 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 2130 1380 2110 {lab=rh2}
C {lab_pin.sym} 1380 2110 0 1 {name=l208 lab=rh2}
N 1380 2190 1380 2210 {lab=rh3}
C {lab_pin.sym} 1380 2210 0 1 {name=l209 lab=rh3}
N 1360 2160 1340 2160 {lab=vss}
C {lab_pin.sym} 1340 2160 0 0 {name=l210 lab=vss}
T {100 kohm} 1320 2222 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2160 0 0 {name=RH4 L=102.0 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1820 2130 1820 2110 {lab=rh3}
C {lab_pin.sym} 1820 2110 0 1 {name=l211 lab=rh3}
N 1820 2190 1820 2210 {lab=vl}
C {lab_pin.sym} 1820 2210 0 1 {name=l212 lab=vl}
N 1800 2160 1780 2160 {lab=vss}
C {lab_pin.sym} 1780 2160 0 0 {name=l213 lab=vss}
T {100 kohm} 1760 2222 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 2160 0 0 {name=RL L=94.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2260 2130 2260 2110 {lab=vl}
C {lab_pin.sym} 2260 2110 0 1 {name=l214 lab=vl}
N 2260 2190 2260 2210 {lab=vss}
C {lab_pin.sym} 2260 2210 0 1 {name=l215 lab=vss}
N 2240 2160 2220 2160 {lab=vss}
C {lab_pin.sym} 2220 2160 0 0 {name=l216 lab=vss}
T {vl 0.255 V, 92 kohm} 2200 2222 0 0 0.25 0.25 {layer=8}
T {top clamp} -60 2400 0 0 0.5 0.5 {}
T {vc above vh steers the tail into CT1. CTS takes the first quarter of it, so CTO delivers nothing
until vc is within about 40 mV of vh and then lifts o1 against the first stage's 5 uA.} -60 2434 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 60 2600 0 0 {name=CTT W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 2570 80 2550 {lab=ttail}
C {lab_pin.sym} 80 2550 0 1 {name=l217 lab=ttail}
N 80 2630 80 2650 {lab=vss}
C {lab_pin.sym} 80 2650 0 1 {name=l218 lab=vss}
N 40 2600 20 2600 {lab=nb}
C {lab_pin.sym} 20 2600 0 0 {name=l219 lab=nb}
N 80 2600 180 2600 {lab=vss}
C {lab_pin.sym} 180 2600 0 1 {name=l220 lab=vss}
T {unit tail 10 uA} 0 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 500 2600 0 0 {name=CT1 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 2570 520 2550 {lab=ka}
C {lab_pin.sym} 520 2550 0 1 {name=l221 lab=ka}
N 520 2630 520 2650 {lab=ttail}
C {lab_pin.sym} 520 2650 0 1 {name=l222 lab=ttail}
N 480 2600 460 2600 {lab=vc}
C {lab_pin.sym} 460 2600 0 0 {name=l223 lab=vc}
N 520 2600 620 2600 {lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l224 lab=vss}
T {weak inversion pair} 440 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 940 2600 0 0 {name=CT2 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 2570 960 2550 {lab=vdd}
C {lab_pin.sym} 960 2550 0 1 {name=l225 lab=vdd}
N 960 2630 960 2650 {lab=ttail}
C {lab_pin.sym} 960 2650 0 1 {name=l226 lab=ttail}
N 920 2600 900 2600 {lab=vh}
C {lab_pin.sym} 900 2600 0 0 {name=l227 lab=vh}
N 960 2600 1060 2600 {lab=vss}
C {lab_pin.sym} 1060 2600 0 1 {name=l228 lab=vss}
T {weak inversion pair} 880 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2600 0 0 {name=CTS W=20 L=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 nrd='0.14/20' nrs='0.14/20' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1400 2570 1400 2550 {lab=vdd}
C {lab_pin.sym} 1400 2550 0 1 {name=l229 lab=vdd}
N 1400 2630 1400 2650 {lab=ka}
C {lab_pin.sym} 1400 2650 0 1 {name=l230 lab=ka}
N 1360 2600 1340 2600 {lab=pg}
C {lab_pin.sym} 1340 2600 0 0 {name=l231 lab=pg}
N 1400 2600 1500 2600 {lab=vdd}
C {lab_pin.sym} 1500 2600 0 1 {name=l232 lab=vdd}
T {threshold, copy of MB4} 1320 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2600 0 0 {name=CTD W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1840 2570 1840 2550 {lab=vdd}
C {lab_pin.sym} 1840 2550 0 1 {name=l233 lab=vdd}
N 1840 2630 1840 2650 {lab=ka}
C {lab_pin.sym} 1840 2650 0 1 {name=l234 lab=ka}
N 1800 2600 1780 2600 {lab=ka}
C {lab_pin.sym} 1780 2600 0 0 {name=l235 lab=ka}
N 1840 2600 1940 2600 {lab=vdd}
C {lab_pin.sym} 1940 2600 0 1 {name=l236 lab=vdd}
T {low threshold, headroom at 1.62 V} 1760 2662 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 2600 0 0 {name=CTO W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2280 2570 2280 2550 {lab=vdd}
C {lab_pin.sym} 2280 2550 0 1 {name=l237 lab=vdd}
N 2280 2630 2280 2650 {lab=o1}
C {lab_pin.sym} 2280 2650 0 1 {name=l238 lab=o1}
N 2240 2600 2220 2600 {lab=ka}
C {lab_pin.sym} 2220 2600 0 0 {name=l239 lab=ka}
N 2280 2600 2380 2600 {lab=vdd}
C {lab_pin.sym} 2380 2600 0 1 {name=l240 lab=vdd}
T {one to one, 7.5 uA at most, for phase margin} 2200 2662 0 0 0.25 0.25 {layer=8}
T {bottom clamp} -60 2800 0 0 0.5 0.5 {}
T {The same below vl, pulling o1 down, with half the tail as threshold and twice the copy for a sharper edge.
Both clamps drive o1 like a second input stage, so the output stage's compensation holds them, and neither
touches Cint. The stability bench runs each loop on its limit.} -60 2834 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 60 3000 0 0 {name=CBT W=80 L=2 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 nrd='0.14/80' nrs='0.14/80' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 80 2970 80 2950 {lab=vdd}
C {lab_pin.sym} 80 2950 0 1 {name=l241 lab=vdd}
N 80 3030 80 3050 {lab=btail}
C {lab_pin.sym} 80 3050 0 1 {name=l242 lab=btail}
N 40 3000 20 3000 {lab=pg}
C {lab_pin.sym} 20 3000 0 0 {name=l243 lab=pg}
N 80 3000 180 3000 {lab=vdd}
C {lab_pin.sym} 180 3000 0 1 {name=l244 lab=vdd}
T {four copies of MB4, 10 uA} 0 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=CB1 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 2970 520 2950 {lab=btail}
C {lab_pin.sym} 520 2950 0 1 {name=l245 lab=btail}
N 520 3030 520 3050 {lab=kb}
C {lab_pin.sym} 520 3050 0 1 {name=l246 lab=kb}
N 480 3000 460 3000 {lab=vc}
C {lab_pin.sym} 460 3000 0 0 {name=l247 lab=vc}
N 520 3000 620 3000 {lab=vdd}
C {lab_pin.sym} 620 3000 0 1 {name=l248 lab=vdd}
T {weak inversion pair} 440 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 940 3000 0 0 {name=CB2 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 2970 960 2950 {lab=btail}
C {lab_pin.sym} 960 2950 0 1 {name=l249 lab=btail}
N 960 3030 960 3050 {lab=vss}
C {lab_pin.sym} 960 3050 0 1 {name=l250 lab=vss}
N 920 3000 900 3000 {lab=vl}
C {lab_pin.sym} 900 3000 0 0 {name=l251 lab=vl}
N 960 3000 1060 3000 {lab=vdd}
C {lab_pin.sym} 1060 3000 0 1 {name=l252 lab=vdd}
T {weak inversion pair} 880 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3000 0 0 {name=CBS W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/1' nrs='0.14/1' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 2970 1400 2950 {lab=kb}
C {lab_pin.sym} 1400 2950 0 1 {name=l253 lab=kb}
N 1400 3030 1400 3050 {lab=vss}
C {lab_pin.sym} 1400 3050 0 1 {name=l254 lab=vss}
N 1360 3000 1340 3000 {lab=nb}
C {lab_pin.sym} 1340 3000 0 0 {name=l255 lab=nb}
N 1400 3000 1500 3000 {lab=vss}
C {lab_pin.sym} 1500 3000 0 1 {name=l256 lab=vss}
T {threshold, half unit 5 uA} 1320 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3000 0 0 {name=CBD W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd='0.14/5' nrs='0.14/5' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1840 2970 1840 2950 {lab=kb}
C {lab_pin.sym} 1840 2950 0 1 {name=l257 lab=kb}
N 1840 3030 1840 3050 {lab=vss}
C {lab_pin.sym} 1840 3050 0 1 {name=l258 lab=vss}
N 1800 3000 1780 3000 {lab=kb}
C {lab_pin.sym} 1780 3000 0 0 {name=l259 lab=kb}
N 1840 3000 1940 3000 {lab=vss}
C {lab_pin.sym} 1940 3000 0 1 {name=l260 lab=vss}
T {mirror diode} 1760 3062 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2260 3000 0 0 {name=CBO W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd='0.14/10' nrs='0.14/10' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2280 2970 2280 2950 {lab=o1}
C {lab_pin.sym} 2280 2950 0 1 {name=l261 lab=o1}
N 2280 3030 2280 3050 {lab=vss}
C {lab_pin.sym} 2280 3050 0 1 {name=l262 lab=vss}
N 2240 3000 2220 3000 {lab=kb}
C {lab_pin.sym} 2220 3000 0 0 {name=l263 lab=kb}
N 2280 3000 2380 3000 {lab=vss}
C {lab_pin.sym} 2380 3000 0 1 {name=l264 lab=vss}
T {twice the diode, 10 uA at most} 2200 3062 0 0 0.25 0.25 {layer=8}
