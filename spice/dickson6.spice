* dickson6: six-stage Dickson multiplier from vin to vaux
.subckt dickson6 vin vg phia phib vaux vss
* TRANSFER DEVICES
* L = 0.9 um: the longest L of the upper nvt bin, for the least conduction at Vgs = 0
* inner diodes 10 um: their zero-bias conductance loads the ring drains, which sets the width at ff_hot
* (12 um left the extracted start-up gain at 1.185 there, 10 um gives 1.205 and a 7.0 us rise at ss_cold)
* the end devices carry the whole rail current with no pump swing behind them, so they are 48 um
* first device gated by vg, so it cuts the way back from vaux to vin once vg is negative
* w is the total of nf fingers, and the junction areas are those of the drawn 0.29 um strips
xm0 vin vg n1 vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=10.44 as=6.96 pd=73.74 ps=49.16
xm1 n1 n1 n2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xm2 n2 n2 n3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xm3 n3 n3 n4 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xm4 n4 n4 n5 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
xm5 n5 n5 n6 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58
* n6 on the two inner strips of xm6 and vaux on its three outer strips, to keep the pump node light
xm6 n6 n6 vaux vss sky130_fd_pr__nfet_03v3_nvt w=48 l=0.9 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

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

.ends dickson6
