* ring4: four-stage inductive ring of native NMOS, gates coupled from the previous drain
.subckt ring4 d1 d2 d3 d4 src vss
* STAGES
* L = 0.65 um keeps the devices in the upper nvt bin, clear of the depletion-mode bin below 0.6 um
* 140 um a stage as two 70 um devices, under the model's 101 um width limit
* junctions: 0.58 um shared strips, 0.29 um end strips, drains inside
xm1a d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm1b d1 g1 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm2a d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm2b d2 g2 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm3a d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm3b d3 g3 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm4a d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8
xm4b d4 g4 src vss sky130_fd_pr__nfet_03v3_nvt w=70 l=0.65 nf=6 ad=20.3 as=20.3 pd=3.48 ps=26.8

* GATE COUPLING
* 4.7 pF against about 0.5 pF of gate, so the gates see about 90% of the previous drain swing
* bottom plate on the drain, where its substrate parasitic adds to the tank capacitance
xc1 g1 d4 sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xc2 g2 d1 sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xc3 g3 d2 sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xc4 g4 d3 sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* GATE BIAS
* 15 kOhm against 4.7 pF: 70 ns common-mode constant, so the bias settles well inside 0.5 us
* the resistors load each tank by about 0.07 mS, a fifth of the inductor loss
xrg1 g1 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrg2 g2 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrg3 g3 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrg4 g4 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2

* REPLICA
* two stacked diode-connected natives at the ring's L follow its threshold: vb sits about 65, 40
* and 25 mV above src at ss_cold, tt and ff_hot, where one diode alone left ff_hot near triode
* fed from the four drains through 15 kOhm each, 13 to 21 uA from 120 mV at the startup bench's operating points
xrf1 d1 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrf2 d2 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrf3 d3 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xrf4 d4 vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2
xmr1 vb vb vmid vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=4 ad=29 as=29 pd=2.32 ps=52.3
xmr2 vmid vmid src vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.65 nf=4 ad=29 as=29 pd=2.32 ps=52.3

* WIRE LOAD
* drain straps out to the off-core inductors and over the coupling plates
cw1 d1 vss 90f
cw2 d2 vss 90f
cw3 d3 vss 90f
cw4 d4 vss 90f
cwg1 g1 vss 10f
cwg2 g2 vss 10f
cwg3 g3 vss 10f
cwg4 g4 vss 10f
cwb vb vss 10f
cwm vmid vss 5f
cws src vss 30f
.ends ring4
