* negpump: two-stage switched-capacitor inverter that pulls the footer gate below ground
.subckt negpump phi phib vdd18 vss vneg
* DRIVERS
* plate driver for both flying capacitors, high except while phib is high
xpa drva phib vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.7
xna drva phib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
* kick drivers, each loaded by two 0.4 pF kick capacitors
xp1 drv1 phi vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58
xn1 drv1 phi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 drv2 phib vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58
xn2 drv2 phib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every device on a negative node is a thick-oxide PMOS with its n-well on vss, so only p+ sees the
* negative level. Thin oxide is ruled out: in the first cycles the transfer switch holds off vin + vdd18
* (2.28 V at ff_hot), and the second stage swings to -3.2 V. A single thick stage stalls near -0.46 V at
* ss_cold, because its transfer gate only reaches -1.5 V, so the second stage takes its charge level and
* its gate rest level from the first stage's output vmid.

* FIRST STAGE, TO VMID
* 2 pF flying capacitor; vmid only feeds the second stage and its gate clamps
xcf1 drva fly1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 0.4 pF kick capacitors against about 30 fF of gate and junction
xcg1 drv1 gate1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg2 drv2 gate2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* charge switch to vss while phi is high, transfer switch to vmid while phib is high
xsc1 fly1 gate1 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=1 ps=12
xst1 vmid gate2 fly1 vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=1 ps=12
* cross-coupled clamps set each gate's rest level while the other gate is kicked. gate2 rests at vmid
* rather than at ground, which deepens its kick by the level vmid has reached. Once vmid passes the
* thick threshold (near -0.9 V at ff_hot) the transfer switch leaks while fly1 is grounded, and that
* sets where vmid settles.
xcl1 gate1 gate2 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcl2 gate2 gate1 vmid vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* 2 pF reservoir, which the second stage draws on while phi is high
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* SECOND STAGE, TO VNEG
xcf2 drva fly2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcg3 drv1 gate3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg4 drv2 gate4 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* charge switch to vmid while phi is high, transfer switch to vneg while phib is high
xsc2 fly2 gate3 vmid vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=1 ps=12
xst2 vneg gate4 fly2 vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=1 ps=12
* both gates rest at vmid
xcl3 gate3 gate4 vmid vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcl4 gate4 gate3 vmid vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* RELEASE
* With vdd18 gone the drivers rest at 0 V and leave the gates kicked negative, which would tie vneg to
* vmid. The bleeders return every gate to ground within 2 us, so rgate can lift the footer gate for the
* next cold start, and they drain the upward kick that the vdd18 ramp leaves on the gates before the
* first phase. They go to ground, not to vmid, because vmid has no discharge path once vdd18 is gone.
* 1 MOhm takes 2% of a 10 ns kick; 2 MOhm on the second stage halves the load that its gates put on vmid.
xrb1 gate1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrb2 gate2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrb3 gate3 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=350
xrb4 gate4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=350

* WIRE LOAD
cw1 gate1 vss 10f
cw2 gate2 vss 10f
cw3 gate3 vss 10f
cw4 gate4 vss 10f
cwf1 fly1 vss 20f
cwf2 fly2 vss 20f
cwm vmid vss 10f
cwn vneg vss 20f
.ends negpump
