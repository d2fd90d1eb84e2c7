* aclamp: shunt clamp on the auxiliary rail
.subckt aclamp vaux vss
* SENSE STACK
* two diode-connected PMOS, each in its own n-well tied to its source, so neither sees body effect
* 36/1 keeps the rail at or below 1.78 V from 300 mV (rail, every corner) and draws under 1 nA at
* 1.0 V (clamp, ff_hot)
xs1 s1 s1 vaux vaux sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.4 as=10.4 pd=38.3 ps=38.3
xs2 g g s1 s1 sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=10.4 as=10.4 pd=38.3 ps=38.3

* LEAKAGE SINK
* A low-threshold NMOS held off (gate on its source) sinks the stack current until the stack outgrows
* it. Both are subthreshold currents that rise together from ss, 0 C to ff, 70 C, so the trip moves
* far less over the corners than the knee of a plain diode stack. At ss, 0 C the drain junction
* carries much of the sink current, so its area is part of the sizing.
xk g vss vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=4 ad=29 as=29 pd=102 ps=102

* SHUNT
* Small, so the sense node can turn it on while the rail is still rising at ss, 0 C. A 20/1 shunt
* behind a 4 um stack let the rail overshoot to 2.24 V (rail, ss_cold, 300 mV) before it caught up.
xsh vaux g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.2 ps=11.2

* WIRE LOAD
cwg g vss 2f
cws s1 vss 1f
.ends aclamp
