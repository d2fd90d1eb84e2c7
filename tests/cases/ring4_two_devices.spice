* ring with two devices a stage, coupled gates and a replica bias, for the budget's stage reader
.subckt ring4 d1 d2 d3 d4 src vss
xm1a d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6
xm1b d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.65 nf=2
xm2a d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6
xm2b d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.65 nf=2
xm3a d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6
xm3b d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.65 nf=2
xm4a d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6
xm4b d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.65 nf=2
xc1 g1 d4 sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xrg1 g1 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrf1 d1 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=4
xmr1 vb vb src vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=4
cw1 d1 vss 90f
.ends ring4
