* footer: native NMOS between the ring sources and ground
.subckt footer src vg vss
* L = 0.5 um sits in the depletion-mode nvt bin: five times the conductance of the ring's bin at vg = 0.8 vin,
* and off once vg is pumped below ground (0.20 uA into the whole macro at ff_hot, 70 C, bench off)
* 6 x 100 um: 5.9 mV drop at ff_hot from 120 mV (bench osc), where the wider ring draws most
xm1 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8
xm2 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8
xm3 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8
xm4 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8
xm5 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8
xm6 src vg vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=5.8 ps=25.8

* WIRE LOAD
cwg vg vss 40f
.ends footer
