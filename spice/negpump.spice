* negpump: switched-capacitor inverter that pulls the footer gate below ground
.subckt negpump phi phib vdd18 vss vneg
* DRIVERS
* plate driver, high except while phib is high
xpa drva phib vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
xna drva phib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=4.58
* kick drivers for the two switch gates
xp1 drv1 phi vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 drv1 phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 drv2 phib vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 drv2 phib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLYING CAPACITOR
* 2 pF against about 6 pF on vneg, so vneg passes -0.6 V within a few phi cycles
xcf drva fly sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* GATE KICK CAPACITORS
* 0.4 pF against about 30 fF of gate and junction keeps over 90% of the kick
xcg1 drv1 gate1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg2 drv2 gate2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* SWITCHES
* every device on a negative node is PMOS with its n-well on vss, so only p+ sees the negative level
* charge switch, on while phi is high. Thick oxide, because fly sits at -vdd18 while gate1 rests
* slightly above ground, and the pair reaches 2.2 V at ff during the first cycles. fly is the shared
* middle strip, to keep the forward-biased junction small while vdd18 is absent.
xsc fly gate1 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.5 as=5 pd=1 ps=12
* transfer switch, on while phib is high. lvt, because its source follows vneg down and an hvt device
* stalls vneg near -0.4 V at ss_cold. L = 0.5 um rather than 0.35 um cuts its leakage from fly at 0 V
* into vneg at ff 70 C about fivefold, which sets the lowest clock that holds the footer off.
xst vneg gate2 fly vss sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2
* cross-coupled clamps restore each gate to ground while the other one is kicked; thick oxide, since
* one gate can sit 0.1 V above ground while the other is at -1.85 V
xcl1 gate1 gate2 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xcl2 gate2 gate1 vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* RELEASE
* With vdd18 gone the drivers rest at 0 V and leave both gates kicked negative, which would tie vneg to
* the flying plate. These 1 MOhm bleeders return the gates to ground within 2 us, so rgate can lift the
* footer gate for the next cold start. They also drain the upward kick that the vdd18 ramp leaves on both
* gates before the first phase. At 25 MHz they take 2% of the kick. The plate gets no bleeder, because
* with the switches off it must float up to vneg rather than draw rgate's current.
xrb1 gate1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
xrb2 gate2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=175

* WIRE LOAD
cw1 gate1 vss 10f
cw2 gate2 vss 10f
cwf fly vss 20f
cwn vneg vss 20f
.ends negpump
