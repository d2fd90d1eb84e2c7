* dickson6: six-stage Dickson multiplier from vin to vaux
.subckt dickson6 vin vg phia phib vaux vss
* TRANSFER DEVICES
* L = 0.9 um: the longest L of the upper nvt bin, for the least conduction at Vgs = 0
* inner diodes 12 um: their zero-bias conductance loads the ring drains, which sets the width at ff_hot
* the end devices carry the whole rail current with no pump swing behind them, so they are 48 um
* first device gated by vg, so it cuts the way back from vaux to vin once vg is negative
xm0 vin vg n1 vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=13.9 as=13.9 pd=2.32 ps=26.3
xm1 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm2 n2 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm3 n3 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm4 n4 n4 n5 vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm5 n5 n5 n6 vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.2
xm6 n6 n6 vaux vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=13.9 as=13.9 pd=2.32 ps=26.3

* PUMP CAPACITORS
* 0.4 pF a stage, split in two 0.2 pF halves on the two in-phase drains; bottom plate on the drain
* several times the diode and strap capacitance at each pump node, and small enough to leave the ring near 600 MHz
xc1a n1 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1b n1 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2a n2 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2b n2 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3a n3 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3b n3 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4a n4 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4b n4 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5a n5 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5b n5 phia sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc6a n6 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc6b n6 phib sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRE LOAD
* top-plate straps and diode junctions, about 15 fF a pump node
cw1 n1 vss 15f
cw2 n2 vss 15f
cw3 n3 vss 15f
cw4 n4 vss 15f
cw5 n5 vss 15f
cw6 n6 vss 15f
* bottom plates on the drains see about 5% of the MIM to substrate
cba phia vss 40f
cbb phib vss 40f
.ends dickson6
