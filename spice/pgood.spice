* pgood: power-good detector on the auxiliary rail
.subckt pgood vaux vss pg
* REFERENCE PAIR
* The trip is where the mirrored current of a standard-threshold device overtakes a
* low-threshold one, both gated by vaux. Their threshold difference holds over process
* and the two slopes meet near 0.65 V, so no bias circuit has to start first.
* W/L = 1/14 centres the trip near 0.63 V at tt
xa a vaux m vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 36 um long low-threshold stack in nine 4 um pieces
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
* Kept small because the gate node has to fall by its own Vsg while vaux rises, and every
* femtofarad there delays the trip on a fast rail. 16 um2 each is the mismatch compromise.
xp1 a a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 x a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLD EXTENSION
* Once pg is high the bypass switches open and both branches run through their extensions,
* which lengthen xa fivefold and the stack elevenfold. The current ratio moves by about 2,
* so the comparator releases 80 to 140 mV below its rising trip (bench pgood, every corner),
* and the detector draws about 0.16 uA at 0.8 V at ff_hot. The extension gates stay on vaux,
* because gated by pg they leave both branches open while pg is still rising, and the
* detector can stall halfway.
xae1 m vaux m1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xae2 m1 vaux m2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xae3 m2 vaux vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 352 um of low-threshold gate in 8 um pieces, the longest bin of the model
xbe1 bs vaux e1 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe2 e1 vaux e2 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe3 e2 vaux e3 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe4 e3 vaux e4 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe5 e4 vaux e5 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe6 e5 vaux e6 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe7 e6 vaux e7 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe8 e7 vaux e8 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe9 e8 vaux e9 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe10 e9 vaux e10 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe11 e10 vaux e11 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe12 e11 vaux e12 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe13 e12 vaux e13 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe14 e13 vaux e14 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe15 e14 vaux e15 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe16 e15 vaux e16 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe17 e16 vaux e17 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe18 e17 vaux e18 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe19 e18 vaux e19 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe20 e19 vaux e20 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe21 e20 vaux e21 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe22 e21 vaux e22 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe23 e22 vaux e23 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe24 e23 vaux e24 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe25 e24 vaux e25 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe26 e25 vaux e26 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe27 e26 vaux e27 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe28 e27 vaux e28 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe29 e28 vaux e29 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe30 e29 vaux e30 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe31 e30 vaux e31 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe32 e31 vaux e32 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe33 e32 vaux e33 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe34 e33 vaux e34 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe35 e34 vaux e35 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe36 e35 vaux e36 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe37 e36 vaux e37 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe38 e37 vaux e38 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe39 e38 vaux e39 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe40 e39 vaux e40 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe41 e40 vaux e41 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe42 e41 vaux e42 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe43 e42 vaux e43 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
xbe44 e43 vaux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=8 ad=0.18 as=0.18 pd=1.8 ps=1.8
* Low-threshold bypasses, because pgb is only a few hundred millivolts while vaux comes up
* and standard switches would leave the extensions charged by their gate coupling.
xsa m pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb bs pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
* The first inverter is skewed high (wide low-threshold PMOS, long standard NMOS), so pgb
* stays up while x is undefined at low vaux, mostly at ff 70 C.
xi1p pgb x vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n pgb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p pg pgb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n pg pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP HOLD
* MOS capacitors lift pgb with vaux and hold pg down while the rail is too low for any gate to act
xcg vaux pgb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpg vss pg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD
* estimate, about 1 fF on the comparator and mirror nodes
cwx x vss 1f
cwa a vss 1f
.ends pgood
