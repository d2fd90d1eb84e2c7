* ring as the layout extractor writes it: channel ends in either order, end dummies on src, shorted dummy resistors
.subckt ring4 d1 d2 d3 d4 src vss
X0 src g1 d1 vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=5.1 ps=35.6 w=17.5 l=0.65
X1 d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=2.5 ps=17.8 w=17.5 l=0.65
X2 src src src vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=0 ps=0 w=17.5 l=0.65
X3 d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=2.5 ps=17.8 w=17.5 l=0.65
X4 src g3 d3 vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=2.5 ps=17.8 w=17.5 l=0.65
X5 d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt ad=2.5 pd=17.8 as=2.5 ps=17.8 w=17.5 l=0.65
X6 g1 d4 sky130_fd_pr__cap_mim_m3_1 l=24 w=24
X7 vb g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X8 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X9 vb d1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2
X10 vmid vb vb vss sky130_fd_pr__nfet_03v3_nvt ad=2.4 pd=17 as=2.4 ps=17 w=16.67 l=0.65
C0 d1 vss 12.5f
.ends
