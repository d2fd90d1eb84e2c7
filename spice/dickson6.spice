* dickson6: six-stage Dickson multiplier from vin to vaux
.subckt dickson6 vin vg phia phib vaux vss
* TRANSFER DEVICES
* W = 20 um in 2 fingers, L = 0.9 um: the longest L of the upper nvt bin, for the least conduction at Vgs = 0
* wider diodes pump faster at tt but load the ring through their zero-bias conductance at ff_hot
* first device gated by vg, so it cuts the way back from vaux to vin once vg is negative
xm0 vin vg n1 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm1 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm2 n2 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm3 n3 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm4 n4 n4 n5 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm5 n5 n5 n6 vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
xm6 n6 n6 vaux vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=1.16 ps=21.2
* PUMP CAPACITORS
* 1 pF a stage, split in two 0.5 pF halves on the two in-phase drains; bottom plate on the drain
xc1a n1 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1b n1 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2a n2 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2b n2 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3a n3 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3b n3 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc4a n4 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc4b n4 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5a n5 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5b n5 phia sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc6a n6 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc6b n6 phib sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* WIRE LOAD
* top-plate straps and diode junctions, about 15 fF a pump node
cw1 n1 vss 15f
cw2 n2 vss 15f
cw3 n3 vss 15f
cw4 n4 vss 15f
cw5 n5 vss 15f
cw6 n6 vss 15f
* bottom plates on the drains see about 5% of the MIM to substrate
cba phia vss 150f
cbb phib vss 150f
.ends dickson6
