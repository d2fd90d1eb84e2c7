.subckt block_flat d g s vss
X0 d g s vss sky130_fd_pr__nfet_03v3_nvt ad=2 pd=1x2 as=1 ps=11 w=10 l=0.5
.ends
