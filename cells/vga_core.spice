* Golden-ratio ladder and six tap pairs
.subckt vga_core inp inn vcm i0 i1 i2 i3 i4 i5 sp sn vss

* ladder positive line, series R
XRP1 inp tp1 vss sky130_fd_pr__res_high_po_0p69 L=2
XRP2 tp1 tp2 vss sky130_fd_pr__res_high_po_0p69 L=2
XRP3 tp2 tp3 vss sky130_fd_pr__res_high_po_0p69 L=2
XRP4 tp3 tp4 vss sky130_fd_pr__res_high_po_0p69 L=2
XRP5 tp4 tp5 vss sky130_fd_pr__res_high_po_0p69 L=2

* ladder negative line, series R
XRN1 inn tn1 vss sky130_fd_pr__res_high_po_0p69 L=2
XRN2 tn1 tn2 vss sky130_fd_pr__res_high_po_0p69 L=2
XRN3 tn2 tn3 vss sky130_fd_pr__res_high_po_0p69 L=2
XRN4 tn3 tn4 vss sky130_fd_pr__res_high_po_0p69 L=2
XRN5 tn4 tn5 vss sky130_fd_pr__res_high_po_0p69 L=2

* shunts, 2R across the lines at taps 1 to 4
XRS1A tp1 sh1 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS1B sh1 tn1 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS2A tp2 sh2 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS2B sh2 tn2 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS3A tp3 sh3 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS3B sh3 tn3 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS4A tp4 sh4 vss sky130_fd_pr__res_high_po_0p69 L=2
XRS4B sh4 tn4 vss sky130_fd_pr__res_high_po_0p69 L=2

* last shunt 0.5R per side, centre at vcm
XRT5A tp5 vcm vss sky130_fd_pr__res_high_po_0p69 L=2
XRT5B tp5 vcm vss sky130_fd_pr__res_high_po_0p69 L=2
XRT5C tn5 vcm vss sky130_fd_pr__res_high_po_0p69 L=2
XRT5D tn5 vcm vss sky130_fd_pr__res_high_po_0p69 L=2

* tap 0 pair, flicker area, sixteen fingers for a common-centroid split
XM0P sp inp i0 vss sky130_fd_pr__nfet_01v8 W=96 L=0.94 nf=16 ad=13.92 as=13.92 pd=201.28 ps=201.28 $ 90 um2, weak inversion at 12 uA
XM0N sn inn i0 vss sky130_fd_pr__nfet_01v8 W=96 L=0.94 nf=16 ad=13.92 as=13.92 pd=201.28 ps=201.28 $ 90 um2, weak inversion at 12 uA

* taps 1 to 5, same W/L as tap 0 so that gm/Id matches between taps
XM1P sp tp1 i1 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM1N sn tn1 i1 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM2P sp tp2 i2 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM2N sn tn2 i2 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM3P sp tp3 i3 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM3N sn tn3 i3 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM4P sp tp4 i4 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM4N sn tn4 i4 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM5P sp tp5 i5 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
XM5N sn tn5 i5 vss sky130_fd_pr__nfet_01v8 W=52 L=0.52 nf=8 ad=7.54 as=7.54 pd=108.64 ps=108.64 $ 27 um2 for matching
.ends vga_core
