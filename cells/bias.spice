* Bandgap core, poly-referenced mirrors, PTAT unit, pivot and vcm

.subckt bias vdd vss vbg vcm vpiv nb pb np

* core mirrors, sixteen times the unit width over length so pg stays inside the amplifier range at ss 1.62 V -40 C
XPA na pg vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5 $ low overdrive mirror
XPB nb8 pg vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5 $ low overdrive mirror
XPC vbg pg vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5 $ mirror to string
XPD nb pg vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5 $ mirror to nb
XCP pg vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ dominant pole, supply tracking

* pb diode at the unit size
XPU pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode
XNU pb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink 10 uA

* pnp pair, ratio 1 to 8
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XQ2a vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2b vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2c vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2d vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2e vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2f vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2g vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ2h vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8

* PTAT resistor R1
XR1 nb8 ne vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vt ln8 over R1, ratio 10 flattens vbg

* CTAT resistors R3, ten units per side
XR3a1 na ra1 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a3 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a4 ra3 ra4 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a5 ra4 ra5 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a6 ra5 ra6 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a7 ra6 ra7 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a8 ra7 ra8 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a9 ra8 ra9 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3a10 ra9 vss vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b1 nb8 rb1 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3
XR3b10 rb9 vss vss sky130_fd_pr__res_high_po_0p35 L=12 $ Vbe over R3

* error amplifier, nmos pair in weak inversion, inputs near Vbe
XNT tail nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 10 uA
XN1 dl nb8 tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74 $ weak inversion pair
XN2 pg na tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74 $ weak inversion pair
XP1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ wide load, range at ss
XP2 pg dl vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ wide load, range at ss

* PTAT core, delta Vbe of the 1 to 8 pair over one poly resistor, 5 uA a branch at 27 C
XQPA qa qg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ half the np copy
XQPB qb qg vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ half the np copy
XQPN np qg vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5 $ np copy, twice the branch
XQCP qg vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ dominant pole, supply tracking
XQ3 vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter
XQ4a vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4b vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4c vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4d vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4e vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4f vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4g vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XQ4h vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ ratio 8
XRP qb qe vss sky130_fd_pr__res_high_po_0p35 L=9.67 $ Vt ln8 over 10.6 kohm, np 10 uA at 27 C

* PTAT error amplifier, same as the core's
XQNT qt nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 5 uA
XQN1 qd qb qt vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74 $ weak inversion pair
XQN2 qg qa qt vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.74 $ weak inversion pair
XQL1 qd qd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ wide load, range at ss
XQL2 qg qd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ wide load, range at ss

* np diode at the unit size
XNP np np vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, 10 uA PTAT

* PTAT start-up, pulls qg low while np is low
XQSP qx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up
XQSN qx np vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off when np up
XQSK qg qx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick

* nb diode
XND nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode

* start-up, pulls pg low while vbg is low
XSP sx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up
XSN sx vbg vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off when vbg up
XSK pg sx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick

* output string, vbg 0.9 V, vpiv tap 0.8 V
* The branch current is a bandgap voltage over poly, so vbg stays under 1 V for mirror headroom at 1.62 V.
XS1 vbg vpiv vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS2 vpiv s1 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS3 s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS4 s2 s3 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS5 s3 s4 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS6 s4 s5 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS7 s5 s6 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS8 s6 s7 vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step
XS9 s7 vss vss sky130_fd_pr__res_high_po_0p35 L=9.4 $ 0.1 V step

* vcm amplifier, gain 1.25 from vpiv, two stages, miller compensated
XBT btail nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 10 uA
XB1 bdl bfb btail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
XB2 bo vpiv btail vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair
XB3 bdl bdl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror
XB4 bo bdl vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load mirror
XB5 vcm bo vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=17.16 $ output source
XB6 vcm nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink 10 uA
XBC bo vcm sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ miller compensation
XF1 vcm bfb vss sky130_fd_pr__res_high_po_0p35 L=20 $ gain 1.25
XF2 bfb f1 vss sky130_fd_pr__res_high_po_0p35 L=20 $ gain 1.25
XF3 f1 f2 vss sky130_fd_pr__res_high_po_0p35 L=20 $ gain 1.25
XF4 f2 f3 vss sky130_fd_pr__res_high_po_0p35 L=20 $ gain 1.25
XF5 f3 vss vss sky130_fd_pr__res_high_po_0p35 L=20 $ gain 1.25

.ends
