* pgood: power-good detector on the auxiliary rail
.subckt pgood vaux vss pg
* REFERENCE PAIR
* The trip is where the mirrored current of a standard-threshold device overtakes a
* low-threshold one, both gated by vaux. Their threshold difference holds over process
* and the two slopes meet near 0.65 V, so no bias circuit has to start first.
* W/L = 1/20 gives about 60 nA at the trip, enough for the mirror node to follow a slow ramp
xa a vaux m vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 36 um long low-threshold stack in nine 4 um pieces, W = 0.61 um centres the trip at 0.65 V
xb1 x vaux b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb2 b1 vaux b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb3 b2 vaux b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb4 b3 vaux b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb5 b4 vaux b5 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb6 b5 vaux b6 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb7 b6 vaux b7 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb8 b7 vaux b8 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8
xb9 b8 vaux bs vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=4 ad=0.18 as=0.18 pd=1.8 ps=1.8

* MIRROR
* 256 um2 each holds the trip's mismatch to about 8 mV (1 sigma), and W/L = 4 still leaves
* 0.16 V across xa at ss 0 C. The gate node lags by about 1.4 us.
xp1 a a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp2 x a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* HOLD
* Once pg is high both branches are opened and the keeper holds x at vaux, so the detector draws
* only leakage. Standard-threshold switches leak least when open.
xsa m pgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb bs pgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk x pgb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP CLAMP
* A fast rise couples the long gates into x. The 100 fF pulse node follows such a ramp and holds x
* low until the 0.42/8 discharge device drains it (near 0.7 V on a 1 us rise). On slow ramps it stays
* at ground.
xcp vaux por sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xpd por vaux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl x por vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* The first inverter's standard NMOS ignores x below about 0.45 V. On the way down the hold ends
* where this NMOS no longer sinks the leakage of its low-threshold PMOS.
xi1p pgb x vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n pgb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p pg pgb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n pg pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 fF lifts pgb with vaux and 40 fF holds pg down while the rail is too low for any gate to act
xcg vaux pgb sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcpg pg vss sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47

* WIRE LOAD
* estimate, about 1 fF on the comparator node
cwx x vss 1f
.ends pgood
