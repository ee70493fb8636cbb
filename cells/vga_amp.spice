* vga_amp: tap load, two gain stages, output common-mode loop, offset servo
* Gain from sp/sn to outp/outn is about 27 (28.6 dB); 20 kohm poly tap loads give 3.3 with the tap pairs.

.subckt vga_amp vdd vss sp sn outp outn nb pb np

* tap load
XRLp vdd sp vss sky130_fd_pr__res_high_po_0p35 L=18.5 $ 20 kohm tap load
XRLn vdd sn vss sky130_fd_pr__res_high_po_0p35 L=18.5 $ 20 kohm tap load

* first stage, degenerated nmos pair, resistor loads
XM1p o1n sp s1p vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm about 0.5 mS
XM1n o1p sn s1n vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm about 0.5 mS
XRS1 sap ra1 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS4 ra3 ra4 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS5 ra4 ra5 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS6 ra5 ra6 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS7 ra6 ra7 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS8 ra7 ra8 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS9 ra8 ra9 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS10 ra9 ra10 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS11 ra10 ra11 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS12 ra11 ra12 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS13 ra12 ra13 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS14 ra13 ra14 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS15 ra14 ra15 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS16 ra15 ra16 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS17 ra16 ra17 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS18 ra17 ra18 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS19 ra18 ra19 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRS20 ra19 san vss sky130_fd_pr__res_high_po_0p35 L=93 $ 2 Mohm degeneration
XRDG s1p s1n vss sky130_fd_pr__res_high_po_1p41 L=7 $ degeneration, gain 6.5
XT1p s1p nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 40 uA
XT1n s1n nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 40 uA
XRD1p vdd o1n vss sky130_fd_pr__res_high_po_0p35 L=16 $ 17.5 kohm, 0.7 V drop
XRD1n vdd o1p vss sky130_fd_pr__res_high_po_0p35 L=16 $ 17.5 kohm, 0.7 V drop

* second stage, nmos pair, pmos loads under common-mode control, poly differential load
XM2p outp o1n s2 vss sky130_fd_pr__nfet_01v8 W=30 L=0.18 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ gm about 1.4 mS
XM2n outn o1p s2 vss sky130_fd_pr__nfet_01v8 W=30 L=0.18 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ gm about 1.4 mS
XT2 s2 nb vss vss sky130_fd_pr__nfet_01v8 W=44 L=2 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ tail 220 uA
XL2p outp pcm vdd vdd sky130_fd_pr__pfet_01v8 W=44 L=0.5 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ load 110 uA
XL2n outn pcm vdd vdd sky130_fd_pr__pfet_01v8 W=44 L=0.5 nf=4 ad=6.38 as=6.38 pd=45.16 ps=45.16 $ load 110 uA
XR2p outp cmx vss sky130_fd_pr__res_high_po_1p41 L=18 $ 4.7 kohm, sets gain and pole
XR2n outn cmx vss sky130_fd_pr__res_high_po_1p41 L=18 $ 4.7 kohm, sets gain and pole

* common-mode reference, unit current into poly, 0.9 V flat
XPR vr pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 10 uA
XRR1 vr rr1 vss sky130_fd_pr__res_high_po_0p35 L=21.7 $ 0.9 V reference
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po_0p35 L=21.7 $ 0.9 V reference
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po_0p35 L=21.7 $ 0.9 V reference
XRR4 rr3 vss vss sky130_fd_pr__res_high_po_0p35 L=21.7 $ 0.9 V reference

* common-mode amplifier, diode output mirrors into the loads
XC1 vdd cmx sc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, tail headroom
XC2 pcm vr sc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, tail headroom
XCT sc nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 20 uA
XCD pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, loads are 11 times

* offset servo, degenerated gm-C integrator sensing the outputs
XS1p da outp sap vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense pair
XS1n x outn san vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense pair
XS1tp sap nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail 0.5 uA
XS1tn san nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail 0.5 uA
XSLd da da vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XSLo x da vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XCI1 x vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF integrator
XCI2 x vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 $ 7 pF, corner below 20 kHz

* correction pair, current into the tap load
XS2p sp x scp vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction pair
XS2n sn da scn vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction pair
XRC1 scp rc1 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 400 kohm degeneration
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 400 kohm degeneration
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 L=93 $ 400 kohm degeneration
XRC4 rc3 scn vss sky130_fd_pr__res_high_po_0p35 L=93 $ 400 kohm degeneration
XS2tp scp nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail 1 uA
XS2tn scn nb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail 1 uA

.ends
