* Control voltage to differential vcp/vcn about the pivot
.subckt vga_ctrl vdd vss vc vpiv nb pb np vcp vcn

* input string, vcp at half of vc about the pivot
XRA1 vc ra vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRA2 ra vcp vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRB1 vcp rb vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRB2 rb sum vss sky130_fd_pr__res_high_po_0p35 L=18.3

* feedback, vcn at minus half
XRF1 sum rf vss sky130_fd_pr__res_high_po_0p35 L=18.3
XRF2 rf vcn vss sky130_fd_pr__res_high_po_0p35 L=18.3

* first stage, pmos pair at the 0.8 V pivot
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XM1 d1 sum tail vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low offset
XM2 o1 vpiv tail vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low offset
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load

* second stage drives the 80 kohm feedback
XM5 vcn o1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at mirror vgs
XM6 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=2.32 as=2.32 pd=16.74 ps=16.74 $ 20 uA load

* Miller compensation
XRZ o1 cz vss sky130_fd_pr__res_high_po_0p35 L=5 $ zero on the right
XCC cz vcn sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ about 0.5 pF
.ends vga_ctrl
