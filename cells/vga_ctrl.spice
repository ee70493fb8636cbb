* Control voltage to differential vcp/vcn about the pivot, PTAT gain
.subckt vga_ctrl vdd vss vc vpiv nb pb np vcp vcn

* input resistor, 88.8 kohm
XRI1 vc ri1 vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRI2 ri1 ri2 vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRI3 ri2 sum vss sky130_fd_pr__res_high_po_0p35 L=17.1

* amplifier holding sum at the pivot, lvt pair for tail headroom at 0.8 V
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail about 1.2 uA, low gm against the zero resistor
XM1 d1 sum tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ non-inverting side
XM2 va vpiv tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting side
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XM4 va d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load

* Miller compensation around the input pair of the gain cell
XRZ va cz vss sky130_fd_pr__res_high_po_0p35 L=9.1 $ zero near gm of the pair
XCC cz sum sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ about 2 pF

* pair and cascode references, a flat 2.5 uA down a chain
* The chain holds the tails at about 0.45 V and every pair drain about 0.2 V above its source.
XBR bp nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2.5 uA from nb
XBP bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode
XBC vk bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ chain source
XRS vk vb vss sky130_fd_pr__res_high_po_0p35 L=81.6 $ 0.2 V, pair drain over source
XBD vb vb ys vss sky130_fd_pr__nfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=10.15 pd=64.16 ps=74.74 $ pair density at half the current
XRB1 ys rb vss sky130_fd_pr__res_high_po_0p35 L=92.6 $ 0.45 V, tail headroom
XRB2 rb vss vss sky130_fd_pr__res_high_po_0p35 L=92.6 $ 0.45 V, tail headroom

* gain cell input pair, flat tail, mirror load takes the input current
* Cascodes hold both drains at the same voltage, since drain-induced shifts of a few mV
* in the pair would offset the gain law by several dB over the corners.
XQT qt nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flat 10 uA
XQA ka va qt vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 $ weak inversion
XQB kb vb qt vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 $ weak inversion
XKA sum vk ka vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode
XKB qb vk kb vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode
XQL1 qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XQL2 sum qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load

* gain cell output pair, PTAT tail, current gain Iptat over Iflat
XPT pt np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PTAT 10 uA
XQC kc va pt vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 $ matches the input pair
XQD kd vb pt vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 nf=12 ad=17.4 as=18.85 pd=126.32 ps=136.9 $ matches the input pair
XKC vcn vk kc vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode
XKE vcp vk kd vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode

* loads, 71 kohm a side, joined at the common-mode sense point
* The PMOS sources carry the bias current, so the loads carry only the signal and vcp, vcn sit
* at 1.08 to 1.21 V over supply and temperature instead of a PTAT drop below vdd.
XRP1 cm rp vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRP2 rp vcp vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRN1 cm rn vss sky130_fd_pr__res_high_po_0p35 L=35.5
XRN2 rn vcn vss sky130_fd_pr__res_high_po_0p35 L=35.5
XSP vcp cg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.3 ps=122.9 $ side source, long for output resistance
XSN vcn cg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.3 ps=122.9 $ side source, long for output resistance

* common-mode loop, cm divided onto vpiv
* The degenerated pair keeps the loop gain near 12 dB, so the cg pole of the large sources
* stays above the crossover that XCM sets.
XCD1 cm cx vss sky130_fd_pr__res_high_po_0p35 L=64.8 $ cm 0.98 V at balance
XCD2 cx cd vss sky130_fd_pr__res_high_po_0p35 L=146
XCD3 cd vss vss sky130_fd_pr__res_high_po_0p35 L=146
XCM cm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ dominant pole, common mode only
XCT1 cs1 np vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PTAT 2.5 uA, tracks the sources
XCT2 cs2 np vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PTAT 2.5 uA, tracks the sources
XCR1 cs1 cr vss sky130_fd_pr__res_high_po_0p35 L=146 $ degeneration, sets the loop crossover with XCM
XCR2 cr cs2 vss sky130_fd_pr__res_high_po_0p35 L=146
XC1 cdx cx cs1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense side
XC2 cg vpiv cs2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side
XC3 cdx cdx vdd vdd sky130_fd_pr__pfet_01v8_lvt W=27 L=8 nf=3 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ matches XC4
XC4 cg cg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=27 L=8 nf=3 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ source diode, balanced at half the tail
.ends vga_ctrl
