* ring4: four-stage inductive ring of native NMOS
.subckt ring4 d1 d2 d3 d4 src vss
* STAGES
* L = 0.65 um keeps the devices in the upper nvt bin, clear of the depletion-mode bin below 0.6 um
* W = 60 um in 6 fingers of 10 um, about 75 uA a stage at 150 mV, tt; wider loses gain at ff_hot to the larger drops
* junctions: 0.58 um shared strips, 0.29 um end strips, drains inside
xm1 d1 d4 src vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.65 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.5
xm2 d2 d1 src vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.65 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.5
xm3 d3 d2 src vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.65 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.5
xm4 d4 d3 src vss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.65 nf=6 ad=17.4 as=17.4 pd=3.48 ps=23.5

* WIRE LOAD
* drain straps out to the off-core inductors, about 50 fF each
cw1 d1 vss 50f
cw2 d2 vss 50f
cw3 d3 vss 50f
cw4 d4 vss 50f
cws src vss 30f
.ends ring4
