* pgood: power-good detector on the auxiliary rail
.subckt pgood vaux vss pg
* REFERENCE PAIR
* The trip is where the mirrored current of a standard-threshold reference overtakes a
* low-threshold stack, both gated by vaux, so no bias circuit has to start first. Each side has a
* part that always conducts and a part that pgb switches out while pg is high. By W/L the
* reference keeps about an eighth of its current and the stack about a thirteenth, so pg releases
* 85 to 145 mV below its rising trip (bench pgood, tt, ss_cold and ff_hot, every sample). The
* switches sit at the drain end, so a branch stops at once: switched at the source end, a long
* channel goes on charging for tens of microseconds, and the detector bounced.
* The switched parts carry most of the current before the trip in short channels, which keep up
* with the start-up ramp, so en still rises below 0.75 V at ss, 0 C with the trip held above
* 0.56 V at 70 C.
* reference, W/L = 1/11 in all, trip near 0.63 V at tt
xra1 a vaux ra1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=16.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xra2 ra1 vaux ra2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=16.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xra3 ra2 vaux vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrs a pgb rb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb rb vaux vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=11.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
* stack, 8 um pieces at the longest bin of the model
xsa1 x vaux sa1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa2 sa1 vaux sa2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa3 sa2 vaux sa3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa4 sa3 vaux sa4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa5 sa4 vaux sa5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa6 sa5 vaux sa6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa7 sa6 vaux sa7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa8 sa7 vaux sa8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa9 sa8 vaux sa9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa10 sa9 vaux sa10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa11 sa10 vaux sa11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa12 sa11 vaux sa12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa13 sa12 vaux sa13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa14 sa13 vaux sa14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa15 sa14 vaux sa15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa16 sa15 vaux sa16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa17 sa16 vaux sa17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa18 sa17 vaux sa18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa19 sa18 vaux sa19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa20 sa19 vaux sa20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa21 sa20 vaux sa21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa22 sa21 vaux sa22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa23 sa22 vaux sa23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa24 sa23 vaux sa24 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa25 sa24 vaux sa25 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsa26 sa25 vaux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xss x pgb sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 sb vaux sb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb2 sb1 vaux sb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb3 sb2 vaux sb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb4 sb3 vaux sb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb5 sb4 vaux sb5 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb6 sb5 vaux sb6 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb7 sb6 vaux sb7 vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8
xsb8 sb7 vaux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.61 l=3 ad=0.177 as=0.177 pd=1.8 ps=1.8

* MIRROR
* Wide and short, so the gate sits high enough at ss, 0 C for the reference to keep its headroom.
* The area sets most of the trip's mismatch, but x must follow vaux when the converter steps the
* rail to 1.0 V, and the mirror's leakage lowers the fall level at ss, 70 C, so 18 um2 a device
* is the compromise.
xp1 a a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=10 l=1.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 x a vaux vaux sky130_fd_pr__pfet_01v8_lvt w=10 l=1.8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIRST INVERTER
* Skewed high (wide low-threshold PMOS, standard NMOS). At ff, 70 C the mirror's leakage holds x
* near vaux below about 0.3 V, and the standard NMOS cannot pull pgb down there. At L = 1 um it
* pulls pgb down soon after x rises, which shortens the lag on the start-up ramp.
xi1p pgb x vaux vaux sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n pgb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Keeper: while pg is high it helps hold pgb down, so at ff, 70 C pg falls only once x is well
* below vaux. It is long and weak, so a low x still wins and pg falls above 0.3 V at ss, 70 C.
xk pgb pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
* Standard-threshold pull-up. A low-threshold PMOS at L = 0.5 um leaks about 9 nA at Vsg = 0 at
* ff, 70 C, more than its NMOS passes below 0.25 V, so pg stood above half of vaux on a slow low
* rail. The standard device at L = 0.25 um leaks at least 45 times less than the NMOS at every
* corner, and it is 8 um wide so that en still rises within 0.75 V on the start-up ramp at ss, 0 C.
xi2p pg pgb vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2n pg pgb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST-EDGE HOLD
* MOS capacitors lift pgb with vaux and hold pg down while a fast rail is too low for any gate to act
xcg vaux pgb vaux vaux sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpg vss pg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* estimate, about 1 fF on the comparator and mirror nodes
cwx x vss 1f
cwa a vss 1f
.ends pgood
