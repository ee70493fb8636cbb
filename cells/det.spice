* AGC detector: AC coupling, min-follower full-wave rectifier, replica, two filter poles
* High_po is about 330 ohm/sq (965 ohm/um at 0.35 um width); lengths below use that.

.subckt det vdd vss outp outn spp spn nb pb dp dn

* coupling caps and bias resistors
XCP outp gp sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ 6 pF, so the large followers' gates take under 0.5 dB
XCN outn gn sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ copy of XCP
XRP1 gp rp1 vss sky130_fd_pr__res_high_po_0p35 L=149.4 $ 290 kohm bias feed in two segments
XRP2 rp1 vb vss sky130_fd_pr__res_high_po_0p35 L=149.4 $ 290 kohm bias feed in two segments
XRN1 gn rn1 vss sky130_fd_pr__res_high_po_0p35 L=149.4 $ copy of XRP1
XRN2 rn1 vb vss sky130_fd_pr__res_high_po_0p35 L=149.4 $ copy of XRP2

* bias at the set-point common mode
* The main pair must sit at the replica's mean gate voltage, or the difference reads as amplitude.
XRA1 spp ra1 vss sky130_fd_pr__res_high_po_0p35 L=124 $ light load on string, 484 kohm in four
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=124 $ light load on string, 484 kohm in four
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 L=124 $ light load on string, 484 kohm in four
XRA4 ra3 vb vss sky130_fd_pr__res_high_po_0p35 L=124 $ light load on string, 484 kohm in four
XRB1 spn rb1 vss sky130_fd_pr__res_high_po_0p35 L=124 $ copy of XRA1
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 L=124 $ copy of XRA2
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 L=124 $ copy of XRA3
XRB4 rb3 vb vss sky130_fd_pr__res_high_po_0p35 L=124 $ copy of XRA4

* main rectifier: min of the two gates plus VGS
XM1 vss gp sm sm sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16 ad=11.6 as=12.3 pd=172 ps=184 $ deep weak inversion for a sharp min, area for matching
XM2 vss gn sm sm sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16 ad=11.6 as=12.3 pd=172 ps=184 $ deep weak inversion for a sharp min, area for matching
XM3 sm pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ unit tail 10 uA, long for matching

* replica rectifier on the DC set-point
* Twice the main pair at twice the current, so the same VGS with half the mismatch. Its gates are DC.
XM4 vss spp sr sr sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=32 ad=23.2 as=23.9 pd=344 ps=356 $ two main devices
XM5 vss spn sr sr sky130_fd_pr__pfet_01v8 W=320 L=0.5 nf=32 ad=23.2 as=23.9 pd=344 ps=356 $ two main devices
XM6 sr pb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=4 ad=4.64 as=5.8 pd=37.16 ps=46.32 $ two main tails, 20 uA

* main filter, poles near 350 kHz and 950 kHz with the integrator as load
XR1N sm fn vss sky130_fd_pr__res_high_po_0p35 L=50 $ 50 kohm first pole
XC1N fn vss sky130_fd_pr__cap_mim_m3_1 W=67 L=67 $ 9 pF first pole
XR2N1 fn r2n vss sky130_fd_pr__res_high_po_0p35 L=102.3 $ 200 kohm ripple pole in two
XR2N2 r2n dn vss sky130_fd_pr__res_high_po_0p35 L=102.3 $ 200 kohm ripple pole in two
XC2N dn vss sky130_fd_pr__cap_mim_m3_1 W=26.8 L=26.8 $ 1.4 pF ripple pole

* replica filter, same network for matched DC
XR1P sr fp vss sky130_fd_pr__res_high_po_0p35 L=50 $ copy of XR1N
XC1P fp vss sky130_fd_pr__cap_mim_m3_1 W=67 L=67 $ copy of XC1N
XR2P1 fp r2p vss sky130_fd_pr__res_high_po_0p35 L=102.3 $ copy of XR2N1
XR2P2 r2p dp vss sky130_fd_pr__res_high_po_0p35 L=102.3 $ copy of XR2N2
XC2P dp vss sky130_fd_pr__cap_mim_m3_1 W=26.8 L=26.8 $ copy of XC2N

.ends det
