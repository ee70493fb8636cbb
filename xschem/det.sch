v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,
and edited as the source since then.} -400 -560 0 0 0.4 0.4 {}
T {AGC detector: AC coupling, min-follower full-wave rectifier, replica, two filter poles} -400 -460 0 0 0.6 0.6 {}
T {High_po is about 330 ohm/sq (965 ohm/um at 0.35 um width); lengths below use that.
Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.
The symbols' default of 0.29/W would add drain and source resistance.} -400 -400 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -360 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -360 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -360 160 0 0 {name=p5 lab=spp}
C {iopin.sym} -360 200 0 0 {name=p6 lab=spn}
C {iopin.sym} -360 240 0 0 {name=p7 lab=nb}
C {iopin.sym} -360 280 0 0 {name=p8 lab=pb}
C {iopin.sym} -360 320 0 0 {name=p9 lab=dp}
C {iopin.sym} -360 360 0 0 {name=p10 lab=dn}
T {coupling caps and bias resistors} -60 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 120 0 0 {name=CP W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 60 90 60 70 {lab=outp}
C {lab_pin.sym} 60 70 0 1 {name=l1 lab=outp}
N 60 150 60 170 {lab=gp}
C {lab_pin.sym} 60 170 0 1 {name=l2 lab=gp}
T {6 pF, so the large followers' gates take under 0.5 dB} 0 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 120 0 0 {name=CN W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 500 90 500 70 {lab=outn}
C {lab_pin.sym} 500 70 0 1 {name=l3 lab=outn}
N 500 150 500 170 {lab=gn}
C {lab_pin.sym} 500 170 0 1 {name=l4 lab=gn}
T {copy of XCP} 440 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 120 0 0 {name=RP1 L=149.4 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 150 940 170 {lab=gp}
C {lab_pin.sym} 940 170 0 1 {name=l5 lab=gp}
N 940 90 940 70 {lab=rp1}
C {lab_pin.sym} 940 70 0 1 {name=l6 lab=rp1}
N 920 120 900 120 {lab=vss}
C {lab_pin.sym} 900 120 0 0 {name=l7 lab=vss}
T {290 kohm bias feed in two segments, corner about 84 kHz at tt; the 727 kohm feed for 50 kHz
slowed the coupling's common mode after power-up past the acquisition records} 880 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 120 0 0 {name=RP2 L=149.4 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 150 1380 170 {lab=rp1}
C {lab_pin.sym} 1380 170 0 1 {name=l8 lab=rp1}
N 1380 90 1380 70 {lab=vb}
C {lab_pin.sym} 1380 70 0 1 {name=l9 lab=vb}
N 1360 120 1340 120 {lab=vss}
C {lab_pin.sym} 1340 120 0 0 {name=l10 lab=vss}
T {290 kohm bias feed in two segments} 1320 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 320 0 0 {name=RN1 L=149.4 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 350 60 370 {lab=gn}
C {lab_pin.sym} 60 370 0 1 {name=l11 lab=gn}
N 60 290 60 270 {lab=rn1}
C {lab_pin.sym} 60 270 0 1 {name=l12 lab=rn1}
N 40 320 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l13 lab=vss}
T {copy of XRP1} 0 382 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 320 0 0 {name=RN2 L=149.4 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 500 350 500 370 {lab=rn1}
C {lab_pin.sym} 500 370 0 1 {name=l14 lab=rn1}
N 500 290 500 270 {lab=vb}
C {lab_pin.sym} 500 270 0 1 {name=l15 lab=vb}
N 480 320 460 320 {lab=vss}
C {lab_pin.sym} 460 320 0 0 {name=l16 lab=vss}
T {copy of XRP2} 440 382 0 0 0.25 0.25 {layer=8}
T {bias at the set-point common mode} 1820 0 0 0 0.5 0.5 {}
T {The main pair must sit at the replica's mean gate voltage, or the difference reads as amplitude.} 1820 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 142 0 0 {name=RA1 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 172 1940 192 {lab=spp}
C {lab_pin.sym} 1940 192 0 1 {name=l17 lab=spp}
N 1940 112 1940 92 {lab=ra1}
C {lab_pin.sym} 1940 92 0 1 {name=l18 lab=ra1}
N 1920 142 1900 142 {lab=vss}
C {lab_pin.sym} 1900 142 0 0 {name=l19 lab=vss}
T {light load on string, 484 kohm in four} 1880 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 142 0 0 {name=RA2 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 172 2380 192 {lab=ra1}
C {lab_pin.sym} 2380 192 0 1 {name=l20 lab=ra1}
N 2380 112 2380 92 {lab=ra2}
C {lab_pin.sym} 2380 92 0 1 {name=l21 lab=ra2}
N 2360 142 2340 142 {lab=vss}
C {lab_pin.sym} 2340 142 0 0 {name=l22 lab=vss}
T {light load on string, 484 kohm in four} 2320 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 142 0 0 {name=RA3 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 172 2820 192 {lab=ra2}
C {lab_pin.sym} 2820 192 0 1 {name=l23 lab=ra2}
N 2820 112 2820 92 {lab=ra3}
C {lab_pin.sym} 2820 92 0 1 {name=l24 lab=ra3}
N 2800 142 2780 142 {lab=vss}
C {lab_pin.sym} 2780 142 0 0 {name=l25 lab=vss}
T {light load on string, 484 kohm in four} 2760 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 142 0 0 {name=RA4 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 172 3260 192 {lab=ra3}
C {lab_pin.sym} 3260 192 0 1 {name=l26 lab=ra3}
N 3260 112 3260 92 {lab=vb}
C {lab_pin.sym} 3260 92 0 1 {name=l27 lab=vb}
N 3240 142 3220 142 {lab=vss}
C {lab_pin.sym} 3220 142 0 0 {name=l28 lab=vss}
T {light load on string, 484 kohm in four} 3200 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 342 0 0 {name=RB1 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 372 1940 392 {lab=spn}
C {lab_pin.sym} 1940 392 0 1 {name=l29 lab=spn}
N 1940 312 1940 292 {lab=rb1}
C {lab_pin.sym} 1940 292 0 1 {name=l30 lab=rb1}
N 1920 342 1900 342 {lab=vss}
C {lab_pin.sym} 1900 342 0 0 {name=l31 lab=vss}
T {copy of XRA1} 1880 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 342 0 0 {name=RB2 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2380 372 2380 392 {lab=rb1}
C {lab_pin.sym} 2380 392 0 1 {name=l32 lab=rb1}
N 2380 312 2380 292 {lab=rb2}
C {lab_pin.sym} 2380 292 0 1 {name=l33 lab=rb2}
N 2360 342 2340 342 {lab=vss}
C {lab_pin.sym} 2340 342 0 0 {name=l34 lab=vss}
T {copy of XRA2} 2320 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 342 0 0 {name=RB3 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 372 2820 392 {lab=rb2}
C {lab_pin.sym} 2820 392 0 1 {name=l35 lab=rb2}
N 2820 312 2820 292 {lab=rb3}
C {lab_pin.sym} 2820 292 0 1 {name=l36 lab=rb3}
N 2800 342 2780 342 {lab=vss}
C {lab_pin.sym} 2780 342 0 0 {name=l37 lab=vss}
T {copy of XRA3} 2760 404 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 342 0 0 {name=RB4 L=124 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 372 3260 392 {lab=rb3}
C {lab_pin.sym} 3260 392 0 1 {name=l38 lab=rb3}
N 3260 312 3260 292 {lab=vb}
C {lab_pin.sym} 3260 292 0 1 {name=l39 lab=vb}
N 3240 342 3220 342 {lab=vss}
C {lab_pin.sym} 3220 342 0 0 {name=l40 lab=vss}
T {copy of XRA4} 3200 404 0 0 0.25 0.25 {layer=8}
T {main rectifier: min of the two gates plus VGS} 3700 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 120 0 0 {name=M1 W=160 L=0.5 nf=16 ad=11.6 as=12.3 pd=172 ps=184 nrd='0.14/160' nrs='0.14/160' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3840 150 3840 170 {lab=vss}
C {lab_pin.sym} 3840 170 0 1 {name=l41 lab=vss}
N 3800 120 3780 120 {lab=gp}
C {lab_pin.sym} 3780 120 0 0 {name=l42 lab=gp}
N 3840 90 3840 70 {lab=sm}
C {lab_pin.sym} 3840 70 0 1 {name=l43 lab=sm}
N 3840 120 3940 120 {lab=sm}
C {lab_pin.sym} 3940 120 0 1 {name=l44 lab=sm}
T {deep weak inversion for a sharp min, area for matching} 3760 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4260 120 0 0 {name=M2 W=160 L=0.5 nf=16 ad=11.6 as=12.3 pd=172 ps=184 nrd='0.14/160' nrs='0.14/160' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 4280 150 4280 170 {lab=vss}
C {lab_pin.sym} 4280 170 0 1 {name=l45 lab=vss}
N 4240 120 4220 120 {lab=gn}
C {lab_pin.sym} 4220 120 0 0 {name=l46 lab=gn}
N 4280 90 4280 70 {lab=sm}
C {lab_pin.sym} 4280 70 0 1 {name=l47 lab=sm}
N 4280 120 4380 120 {lab=sm}
C {lab_pin.sym} 4380 120 0 1 {name=l48 lab=sm}
T {deep weak inversion for a sharp min, area for matching} 4200 182 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 120 0 0 {name=M3 W=128 L=4 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 nrd='0.14/128' nrs='0.14/128' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 4720 150 4720 170 {lab=sm}
C {lab_pin.sym} 4720 170 0 1 {name=l49 lab=sm}
N 4680 120 4660 120 {lab=pt}
C {lab_pin.sym} 4660 120 0 0 {name=l50 lab=pt}
N 4720 90 4720 70 {lab=vdd}
C {lab_pin.sym} 4720 70 0 1 {name=l51 lab=vdd}
N 4720 120 4820 120 {lab=vdd}
C {lab_pin.sym} 4820 120 0 1 {name=l52 lab=vdd}
T {unit tail 10 uA, copy of M7} 4640 182 0 0 0.25 0.25 {layer=8}
T {replica rectifier on the DC set-point} 5140 0 0 0 0.5 0.5 {}
T {Twice the main pair at twice the current, so the same VGS with half the mismatch. Its gates are DC.} 5140 34 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 5260 142 0 0 {name=M4 W=320 L=0.5 nf=32 ad=23.2 as=23.9 pd=344 ps=356 nrd='0.14/320' nrs='0.14/320' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 5280 172 5280 192 {lab=vss}
C {lab_pin.sym} 5280 192 0 1 {name=l53 lab=vss}
N 5240 142 5220 142 {lab=spp}
C {lab_pin.sym} 5220 142 0 0 {name=l54 lab=spp}
N 5280 112 5280 92 {lab=sr}
C {lab_pin.sym} 5280 92 0 1 {name=l55 lab=sr}
N 5280 142 5380 142 {lab=sr}
C {lab_pin.sym} 5380 142 0 1 {name=l56 lab=sr}
T {two main devices} 5200 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 5700 142 0 0 {name=M5 W=320 L=0.5 nf=32 ad=23.2 as=23.9 pd=344 ps=356 nrd='0.14/320' nrs='0.14/320' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 5720 172 5720 192 {lab=vss}
C {lab_pin.sym} 5720 192 0 1 {name=l57 lab=vss}
N 5680 142 5660 142 {lab=spn}
C {lab_pin.sym} 5660 142 0 0 {name=l58 lab=spn}
N 5720 112 5720 92 {lab=sr}
C {lab_pin.sym} 5720 92 0 1 {name=l59 lab=sr}
N 5720 142 5820 142 {lab=sr}
C {lab_pin.sym} 5820 142 0 1 {name=l60 lab=sr}
T {two main devices} 5640 204 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6140 142 0 0 {name=M6 W=256 L=4 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22 nrd='0.14/256' nrs='0.14/256' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 6160 172 6160 192 {lab=sr}
C {lab_pin.sym} 6160 192 0 1 {name=l61 lab=sr}
N 6120 142 6100 142 {lab=pt}
C {lab_pin.sym} 6100 142 0 0 {name=l62 lab=pt}
N 6160 112 6160 92 {lab=vdd}
C {lab_pin.sym} 6160 92 0 1 {name=l63 lab=vdd}
N 6160 142 6260 142 {lab=vdd}
C {lab_pin.sym} 6260 142 0 1 {name=l64 lab=vdd}
T {two units, 20 uA} 6080 204 0 0 0.25 0.25 {layer=8}
T {main filter, two real poles near 180 kHz and 450 kHz with the integrator as load} -60 582 0 0 0.5 0.5 {}
T {The integrator's zero sits far above both poles, so both filter the ripple at twice the beat on its way to vc.} -60 616 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 702 0 0 {name=R1N L=48 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 60 732 60 752 {lab=sm}
C {lab_pin.sym} 60 752 0 1 {name=l65 lab=sm}
N 60 672 60 652 {lab=fn}
C {lab_pin.sym} 60 652 0 1 {name=l66 lab=fn}
N 40 702 20 702 {lab=vss}
C {lab_pin.sym} 20 702 0 0 {name=l67 lab=vss}
T {48 kohm first pole} 0 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 702 0 0 {name=C1N W=85.4 L=85.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 500 672 500 652 {lab=fn}
C {lab_pin.sym} 500 652 0 1 {name=l68 lab=fn}
N 500 732 500 752 {lab=vss}
C {lab_pin.sym} 500 752 0 1 {name=l69 lab=vss}
T {14.6 pF first pole} 440 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 702 0 0 {name=R2N1 L=103.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 940 732 940 752 {lab=fn}
C {lab_pin.sym} 940 752 0 1 {name=l70 lab=fn}
N 940 672 940 652 {lab=r2n}
C {lab_pin.sym} 940 652 0 1 {name=l71 lab=r2n}
N 920 702 900 702 {lab=vss}
C {lab_pin.sym} 900 702 0 0 {name=l72 lab=vss}
T {200 kohm second pole in two} 880 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 702 0 0 {name=R2N2 L=103.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1380 732 1380 752 {lab=r2n}
C {lab_pin.sym} 1380 752 0 1 {name=l73 lab=r2n}
N 1380 672 1380 652 {lab=dn}
C {lab_pin.sym} 1380 652 0 1 {name=l74 lab=dn}
N 1360 702 1340 702 {lab=vss}
C {lab_pin.sym} 1340 702 0 0 {name=l75 lab=vss}
T {200 kohm second pole in two} 1320 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 902 0 0 {name=C2N W=40.8 L=40.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 60 872 60 852 {lab=dn}
C {lab_pin.sym} 60 852 0 1 {name=l76 lab=dn}
N 60 932 60 952 {lab=vss}
C {lab_pin.sym} 60 952 0 1 {name=l77 lab=vss}
T {3.3 pF second pole} 0 964 0 0 0.25 0.25 {layer=8}
T {replica filter, same network for matched DC} 1820 582 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1940 702 0 0 {name=R1P L=48 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 1940 732 1940 752 {lab=sr}
C {lab_pin.sym} 1940 752 0 1 {name=l78 lab=sr}
N 1940 672 1940 652 {lab=fp}
C {lab_pin.sym} 1940 652 0 1 {name=l79 lab=fp}
N 1920 702 1900 702 {lab=vss}
C {lab_pin.sym} 1900 702 0 0 {name=l80 lab=vss}
T {copy of XR1N} 1880 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 702 0 0 {name=C1P W=85.4 L=85.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2380 672 2380 652 {lab=fp}
C {lab_pin.sym} 2380 652 0 1 {name=l81 lab=fp}
N 2380 732 2380 752 {lab=vss}
C {lab_pin.sym} 2380 752 0 1 {name=l82 lab=vss}
T {copy of XC1N} 2320 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 2820 702 0 0 {name=R2P1 L=103.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 2820 732 2820 752 {lab=fp}
C {lab_pin.sym} 2820 752 0 1 {name=l83 lab=fp}
N 2820 672 2820 652 {lab=r2p}
C {lab_pin.sym} 2820 652 0 1 {name=l84 lab=r2p}
N 2800 702 2780 702 {lab=vss}
C {lab_pin.sym} 2780 702 0 0 {name=l85 lab=vss}
T {copy of XR2N1} 2760 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 3260 702 0 0 {name=R2P2 L=103.7 model=res_high_po_0p35 mult=1 spiceprefix=X}
N 3260 732 3260 752 {lab=r2p}
C {lab_pin.sym} 3260 752 0 1 {name=l86 lab=r2p}
N 3260 672 3260 652 {lab=dp}
C {lab_pin.sym} 3260 652 0 1 {name=l87 lab=dp}
N 3240 702 3220 702 {lab=vss}
C {lab_pin.sym} 3220 702 0 0 {name=l88 lab=vss}
T {copy of XR2N2} 3200 764 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 902 0 0 {name=C2P W=40.8 L=40.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1940 872 1940 852 {lab=dp}
C {lab_pin.sym} 1940 852 0 1 {name=l89 lab=dp}
N 1940 932 1940 952 {lab=vss}
C {lab_pin.sym} 1940 952 0 1 {name=l90 lab=vss}
T {copy of XC2N} 1880 964 0 0 0.25 0.25 {layer=8}
T {tail bias} 1820 1082 0 0 0.5 0.5 {}
T {The tails run at a low density on their own diode, so they stay saturated with the 0.17 V that the output leaves them at ss_cold.
A low-threshold diode leaves the unit sink its headroom. pb is not used.} 1820 1116 0 0 0.3 0.3 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1262 0 0 {name=M8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/2' nrs='0.14/2' sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1960 1292 1960 1312 {lab=vss}
C {lab_pin.sym} 1960 1312 0 1 {name=l109 lab=vss}
N 1920 1262 1900 1262 {lab=nb}
C {lab_pin.sym} 1900 1262 0 0 {name=l110 lab=nb}
N 1960 1232 1960 1212 {lab=pt}
C {lab_pin.sym} 1960 1212 0 1 {name=l111 lab=pt}
N 1960 1262 2060 1262 {lab=vss}
C {lab_pin.sym} 2060 1262 0 1 {name=l112 lab=vss}
T {unit sink 10 uA, copy of the nb diode} 1880 1324 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1262 0 0 {name=M7 W=128 L=4 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 nrd='0.14/128' nrs='0.14/128' sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2400 1292 2400 1312 {lab=pt}
C {lab_pin.sym} 2400 1312 0 1 {name=l113 lab=pt}
N 2360 1262 2340 1262 {lab=pt}
C {lab_pin.sym} 2340 1262 0 0 {name=l114 lab=pt}
N 2400 1232 2400 1212 {lab=vdd}
C {lab_pin.sym} 2400 1212 0 1 {name=l115 lab=vdd}
N 2400 1262 2500 1262 {lab=vdd}
C {lab_pin.sym} 2500 1262 0 1 {name=l116 lab=vdd}
T {tail diode, VDSAT 0.09 V at ss_cold} 2320 1324 0 0 0.25 0.25 {layer=8}
