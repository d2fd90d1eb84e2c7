* lshift: power-good level shifter from the auxiliary rail to the 1.8 V domain
.subckt lshift in vaux vdd18 vss out
* INPUT
* No latch is used, so nothing keeps a power-up state. The input stack is gated by vaux itself,
* so with vaux absent no current reaches the mirror whatever in floats to, and the sink holds o low.
* Low-threshold W/L = 2 devices still conduct with in = vaux = 0.55 V at ss 0 C
xn1 d1 in s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 s1 vaux vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR
* the 0.42/20 limiter keeps the input branch under 1 uA, even at ff 70 C with vaux at 1.0 V
xl1 l1 vss l2 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 l2 vss vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 d1 d1 l1 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times wider output, so it overcomes the sink at the weakest input
xp2 o d1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINK
* 100 um long standard device, about 1 uA or less with its gate at vdd18
xs1 o vdd18 s2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs2 s2 vdd18 s3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs3 s3 vdd18 s4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs4 s4 vdd18 s5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xs5 s5 vdd18 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78

* OUTPUT
xi1p ob o vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n ob o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p out ob vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n out ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-UP HOLD
* The sink's 100 um of gate is tied to vdd18, so a ramp couples o up through it before the sink
* conducts; at ff_hot that sent pg18 high while vdd18 ramped. 0.5 pF to ground, ten times that
* coupling, keeps o below the inverter threshold.
xco o vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRE LOAD
* estimate, about 1 fF on the mirror output
cwo o vss 1f
.ends lshift
