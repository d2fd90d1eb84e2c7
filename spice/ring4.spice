* ring4: four-stage inductive ring of native NMOS, gates coupled from the previous drain
.subckt ring4 d1 d2 d3 d4 src vss
* STAGES
* L = 0.65 um keeps the devices in the upper nvt bin, clear of the depletion-mode bin below 0.6 um
* 140 um a stage as four two-finger units of 17.5 um fingers, common centroid over two rows
* (ABCD DCBA over DCBA ABCD) with shared 0.29 um source strips, drain strip inside each unit
* the two-finger dummies at the row ends have every terminal on src and are left out here
xm1a d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm1b d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm1c d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm1d d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm2a d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm2b d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm2c d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm2d d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm3a d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm3b d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm3c d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm3d d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm4a d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm4b d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm4c d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58
xm4d d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=35 l=0.65 nf=2 ad=5.075 as=5.075 pd=35.58 ps=35.58

* GATE COUPLING
* 4.7 pF a stage as four 24 um plates, about ten times the gate, so the gates see about 90% of
* the previous drain swing
* bottom plate on the drain, where its substrate parasitic adds to the tank capacitance
xc1a g1 d4 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc1b g1 d4 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc1c g1 d4 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc1d g1 d4 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2a g2 d1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2b g2 d1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2c g2 d1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2d g2 d1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc3a g3 d2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc3b g3 d2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc3c g3 d2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc3d g3 d2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc4a g4 d3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc4b g4 d3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc4c g4 d3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc4d g4 d3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* GATE BIAS
* 15 kOhm against 4.7 pF: 70 ns common-mode constant, so the bias settles well inside 0.5 us
* the resistors load each tank by about 0.07 mS, a fifth of the inductor loss
* the array's two end dummies are shorted to vss and left out here
xrg1 g1 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrg2 g2 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrg3 g3 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrg4 g4 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2

* REPLICA
* two stacked diode-connected natives at the ring's L follow its threshold: vb sits about 65, 40
* and 25 mV above src at ss_cold, tt and ff_hot, where one diode alone left ff_hot near triode
* fed from the four drains through 15 kOhm each, 13 to 21 uA from 120 mV at the startup bench's operating points
xrf1 d1 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrf2 d2 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrf3 d3 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrf4 d4 vb vss sky130_fd_pr__res_xhigh_po_0p35 l=2
* six 16.67 um fingers each, sharing one vmid strip
xmr1 vb vb vmid vss sky130_fd_pr__nfet_03v3_nvt w=100.02 l=0.65 nf=6 ad=14.50 as=16.92 pd=101.8 ps=118.7
xmr2 vmid vmid src vss sky130_fd_pr__nfet_03v3_nvt w=100.02 l=0.65 nf=6 ad=16.92 as=14.50 pd=118.7 ps=101.8
.ends ring4
