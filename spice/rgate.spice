* rgate: footer gate bias from the input
.subckt rgate vin vg
* 5 x 2 MOhm in series, 10 MOhm at 2 kOhm/sq and w = 0.35 um
* each body sits over an n-well tied to vin, so its plate parasitic lands on vin
xr1 vin r1 vin sky130_fd_pr__res_xhigh_po w=0.35 l=350
xr2 r1 r2 vin sky130_fd_pr__res_xhigh_po w=0.35 l=350
xr3 r2 r3 vin sky130_fd_pr__res_xhigh_po w=0.35 l=350
xr4 r3 r4 vin sky130_fd_pr__res_xhigh_po w=0.35 l=350
xr5 r4 vg vin sky130_fd_pr__res_xhigh_po w=0.35 l=350
* coupling capacitor, 6 pF against about 1 pF of footer and pump gates, so a source step lifts vg to 0.86 vin
* (gate_coupling of the model bench at tt)
xc1 vg vin sky130_fd_pr__cap_mim_m3_1 w=55 l=55
.ends rgate
