* vga_amp: tap load and cascodes, two degenerated gain stages, output common-mode loop, offset servo
.subckt vga_amp vdd vss sp sn outp outn nb pb np

* tap load
XRLp vdd lp vss sky130_fd_pr__res_high_po_0p35 L=48 $ 48 kohm, tap gain 12 at 12 uA a side
XRLn vdd ln vss sky130_fd_pr__res_high_po_0p35 L=48 $ 48 kohm, tap gain 12 at 12 uA a side

* tap cascodes
* The six tap pairs' drains sit on the cascode sources, so their capacitance no longer loads the tap load.
XKp lp vk sp vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 $ weak inversion at 12 uA
XKn ln vk sn vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 $ weak inversion at 12 uA
XRK vdd vk vss sky130_fd_pr__res_high_po_0p35 L=6 $ ptat 70 mV below vdd, tap pairs keep 0.3 V or more at 1.62 V
XNK vk np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA

* ptat reference for the pmos sources
XNR pr np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA
XPR pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt unit diode, headroom at 1.62 V

* first stage, degenerated nmos pair
XM1p o1n lp s1p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V 85 C
XM1n o1p ln s1n vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V 85 C
XRD1 s1p s1n vss sky130_fd_pr__res_high_po_0p35 L=8 $ 9 kohm across the sources
XT1p s1p np vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ four units, 40 uA
XT1n s1n np vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.16 pd=18.32 ps=18.32 $ four units, 40 uA

* first-stage loads, poly in parallel with pmos sources
* The sources carry 33 of the 50 uA a side, so the poly load is three times what its drop alone would allow.
* The smaller drop keeps the second stage's tail above 0.25 V at 1.62 V 85 C.
XRL1p vdd o1n vss sky130_fd_pr__res_high_po_0p35 L=37.6 $ 37.5 kohm, 0.64 V drop at 17 uA
XRL1n vdd o1p vss sky130_fd_pr__res_high_po_0p35 L=37.6 $ 37.5 kohm, 0.64 V drop at 17 uA
XP1p o1n pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.2 L=2 nf=3 ad=1.91 as=1.91 pd=26.94 ps=26.94 $ 3.3 units, 33 uA
XP1n o1p pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.2 L=2 nf=3 ad=1.91 as=1.91 pd=26.94 ps=26.94 $ 3.3 units, 33 uA

* second stage, degenerated nmos pair, pmos loads under common-mode control, poly differential load
XM2p outp o1n s2p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.25 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V 85 C
XM2n outn o1p s2n vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.25 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V 85 C
XRD2 s2p s2n vss sky130_fd_pr__res_high_po_1p41 L=7.2 $ 2 kohm across the sources
XT2p s2p np vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=8 ad=2.32 as=2.32 pd=36.64 ps=36.64 $ eight units, 80 uA
XT2n s2n np vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=8 ad=2.32 as=2.32 pd=36.64 ps=36.64 $ eight units, 80 uA
XL2p outp pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 $ fixed half, four units
XL2n outn pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=2.32 pd=34.32 ps=34.32 $ fixed half, four units
XL2cp outp pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 $ controlled half, short for a fast mirror pole
XL2cn outn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=1.16 pd=17.16 ps=17.16 $ controlled half, short for a fast mirror pole
XR2p outp cmx vss sky130_fd_pr__res_high_po_1p41 L=13.1 $ 3.4 kohm, sets gain and the output pole
XR2n outn cmx vss sky130_fd_pr__res_high_po_1p41 L=13.1 $ 3.4 kohm, sets gain and the output pole

* common-mode reference, unit current into poly over an nmos diode
* The diode's falling VGS offsets the unit current's own drift, so vr stays near 0.95 V at both ends.
* The loop leaves the outputs 10 to 50 mV below vr, which centres them on 0.9 V.
XPV vr pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 uA
XRR1 vr rr1 vss sky130_fd_pr__res_high_po_0p35 L=33.7 $ 34 kohm, 0.34 V
XDR rr1 rr1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ 0.61 V at 10 uA

* common-mode amplifier, degenerated so that the loop crosses well below the mirror pole
XC1 vdd cmx sca vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=84.64 ps=84.64 $ lvt and wide, tail headroom at 0.9 V and 1.62 V
XC2 pcm vr scb vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=5.8 pd=84.64 ps=84.64 $ lvt and wide, tail headroom at 0.9 V and 1.62 V
XRC1 sca scb vss sky130_fd_pr__res_high_po_0p35 L=29.8 $ 30 kohm across the sources
XCTa sca np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA
XCTb scb np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA
XCD pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, controlled halves are four times

* offset servo, degenerated gm-C integrator sensing the outputs
XS1p da outp sap vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt sense pair, tail headroom at 0.9 V
XS1n x outn san vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt sense pair, tail headroom at 0.9 V
XRA1 sap ra1 vss sky130_fd_pr__res_high_po_0p35 L=122 $ 476 kohm across the sources
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=122 $ 476 kohm across the sources
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 L=122 $ 476 kohm across the sources
XRA4 ra3 san vss sky130_fd_pr__res_high_po_0p35 L=122 $ 476 kohm across the sources
XS1tp sap np vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 2.5 uA
XS1tn san np vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 2.5 uA
XSLd da da sd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=4.64 as=4.64 pd=66.32 ps=66.32 $ lvt for headroom, long for the integrator's DC gain
XSLo x da so vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=4.64 as=4.64 pd=66.32 ps=66.32 $ lvt for headroom, long for the integrator's DC gain
XRSd vdd sd vss sky130_fd_pr__res_high_po_0p35 L=61 $ 60 kohm, raises the mirror's output resistance
XRSo vdd so vss sky130_fd_pr__res_high_po_0p35 L=61 $ 60 kohm, raises the mirror's output resistance
XCI x vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 $ 10 pF integrator

* reference for the correction pair's other gate, a replica of the pair over 0.4 V of poly
* A copy of the mirror diode put x at 0.83 V at ss_cold and 1.49 V at ff_hot, at the pair's floor and
* ceiling, which left 4 mV of correction range. The replica holds the pair's sources near 0.4 V at every
* corner instead. x then settles away from the mirror's own level, and the degenerated mirror's DC gain
* keeps the output offset that this costs to about 5 mV.
* The pair's second gate must not sit on da: the diode there would pass the outputs straight through.
XPDr dr pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit 2.5 uA
XNDr dr dr drs vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pair density at 2.5 uA
XRDa drs rd1 vss sky130_fd_pr__res_high_po_0p35 L=82 $ 160 kohm, 0.4 V at 2.5 uA
XRDb rd1 vss vss sky130_fd_pr__res_high_po_0p35 L=82 $ 160 kohm, 0.4 V at 2.5 uA
XCDr dr vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, bias and poly noise a fifth at 1 MHz

* correction pair, current into the first-stage loads
* Injecting after the first stage keeps the pair's noise and drain capacitance off the tap load.
XS2p o1p x scp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V
XS2n o1n dr scn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=2.9 pd=42.32 ps=42.32 $ lvt, tail headroom at 1.62 V
XRCa scp rc1 vss sky130_fd_pr__res_high_po_0p35 L=17 $ 54 kohm across the sources
XRCb rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 L=17 $ 54 kohm across the sources
XRCc rc2 scn vss sky130_fd_pr__res_high_po_0p35 L=17 $ 54 kohm across the sources
XS2tp scp np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA
XS2tn scn np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 10 uA

.ends
