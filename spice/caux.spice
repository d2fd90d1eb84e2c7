* caux: auxiliary rail reservoir
.subckt caux vaux vss
* 20 pF as four 5 pF MIM plates of 50 x 50 um
xc1 vaux vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 vaux vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 vaux vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 vaux vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends caux
