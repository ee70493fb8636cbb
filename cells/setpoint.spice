* Set-point string: spp-spn is a poly ratio of vbg, 0.25 dB per tap
* High_po 0.35 um is 965 ohm/um plus 1.26 kohm of heads; 5.73 um is 56.6 ohm/um plus 73 ohm.
* Code 8 is about 83 mV, not 79.6 mV: the follower rectifier's rounded minimum reads a sine
* about 0.4 dB high against DC, and the string absorbs that so 250 mVpp regulates at code 8.

.subckt setpoint vdd vss vbg nb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 spp spn

* vbg buffer
* The bandgap output is a tap on its core resistor, so the string's 4 uA would pull it down
* by about 0.25 V. A unity-gain two-stage buffer drives the string instead.
XB1 o1 vbg btail vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ input side, area against offset
XB2 d2 vref btail vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ feedback side, area against offset
XB3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ mirror load, area against offset
XB4 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ mirror load, area against offset
XB5 btail nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail 10 uA
XB6 vref o1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.9 pd=19.16 ps=23.48 $ sources string and sink
XB7 vref nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink 10 uA
XBC bz vref sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF Miller
XBR o1 bz vss sky130_fd_pr__res_high_po_0p35 L=9 $ 10 kohm nulls RHP zero

* string from vbg to vss
XRB vss spn vss sky130_fd_pr__res_high_po_0p35 L=91.30 $ common mode 0.36 V
XR0 spn t0 vss sky130_fd_pr__res_high_po_0p35 L=16.35 $ code 0 level
XR1 t0 t1 vss sky130_fd_pr__res_high_po_5p73 L=7.95 $ 0.25 dB step
XR2 t1 t2 vss sky130_fd_pr__res_high_po_5p73 L=8.23 $ 0.25 dB step
XR3 t2 t3 vss sky130_fd_pr__res_high_po_5p73 L=8.52 $ 0.25 dB step
XR4 t3 t4 vss sky130_fd_pr__res_high_po_5p73 L=8.82 $ 0.25 dB step
XR5 t4 t5 vss sky130_fd_pr__res_high_po_5p73 L=9.12 $ 0.25 dB step
XR6 t5 t6 vss sky130_fd_pr__res_high_po_5p73 L=9.43 $ 0.25 dB step
XR7 t6 t7 vss sky130_fd_pr__res_high_po_5p73 L=9.75 $ 0.25 dB step
XR8 t7 t8 vss sky130_fd_pr__res_high_po_5p73 L=10.09 $ 0.25 dB step
XR9 t8 t9 vss sky130_fd_pr__res_high_po_5p73 L=10.43 $ 0.25 dB step
XR10 t9 t10 vss sky130_fd_pr__res_high_po_5p73 L=10.79 $ 0.25 dB step
XR11 t10 t11 vss sky130_fd_pr__res_high_po_5p73 L=11.15 $ 0.25 dB step
XR12 t11 t12 vss sky130_fd_pr__res_high_po_5p73 L=11.53 $ 0.25 dB step
XR13 t12 t13 vss sky130_fd_pr__res_high_po_5p73 L=11.91 $ 0.25 dB step
XR14 t13 t14 vss sky130_fd_pr__res_high_po_5p73 L=12.31 $ 0.25 dB step
XR15 t14 t15 vss sky130_fd_pr__res_high_po_5p73 L=12.72 $ 0.25 dB step
XRT t15 vref vss sky130_fd_pr__res_high_po_0p35 L=111.07 $ drops 0.9 V vbg to the string top, 4 uA

* tap switches
* NMOS only: the taps sit near 0.4 V where a PMOS half would be off, and spp carries under 0.1 uA.
XS0 t0 sel0 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS1 t1 sel1 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS2 t2 sel2 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS3 t3 sel3 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS4 t4 sel4 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS5 t5 sel5 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS6 t6 sel6 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS7 t7 sel7 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS8 t8 sel8 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS9 t9 sel9 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS10 t10 sel10 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS11 t11 sel11 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS12 t12 sel12 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS13 t13 sel13 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS14 t14 sel14 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current
XS15 t15 sel15 spp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, no DC current

.ends setpoint
