* footer: native NMOS between the ring sources and ground
.subckt footer src vg vss
* L = 0.5 um sits in the depletion-mode nvt bin: five times the conductance of the ring's bin at vg = 0.8 vin,
* and off once vg is pumped below ground (0.20 uA into the whole macro at ff_hot, 70 C, bench off)
* 6 x 100 um: 5.9 mV drop at ff_hot from 120 mV (bench osc), where the wider ring draws most;
* 10.7 mV at ss_cold when the same 0.715 mA is forced through it (bench footer_drop, extracted)
* The nvt bins end at W = 101 um, so the width is split into six drawn units of ten 10 um fingers.
* src takes the five inner contact columns of each unit and vss the six others, ends included.
xm1 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm2 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm3 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm4 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm5 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xm6 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends footer
