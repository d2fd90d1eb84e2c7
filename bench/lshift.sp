Power-good level shifter: 1.8 V rail before the source, lowest trip level, static current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/lshift.spice
.param vdd=1.8

* SUPPLIES
* vdd18 first, vaux absent until 20 us, then at the lowest trip (0.55 V), then at 1.0 V from 80 us
vd dsrc 0 pwl(0 0 1u {vdd})
rd dsrc vdd18 10
va asrc 0 pwl(0 0 20u 0 21u 0.55 80u 0.55 81u 1.0 100u 1.0)
ra asrc vaux 1k

* INPUT
* A floating pg at 0.3 V while vaux is absent, then 0/vaux edges as the detector gives them
vi isrc 0 pwl(0 0 5u 0 6u 0.3 14u 0.3 15u 0 40u 0 40.01u 0.55 60u 0.55 60.01u 0 80u 0 81u 1.0 100u 1.0)
ri isrc in 10k

* SHIFTER AND ITS LOAD
xls in vaux vdd18 0 out lshift
cw out 0 2f
xff 0 out vdd18 0 0 vdd18 vdd18 q sky130_fd_sc_hd__dfrtp_1

.control
* Starting from an unpowered chip (uic) is the case under test: a latch would keep whatever
* state the supply ramp left it in.
tran 5n 100u uic
meas tran out_noaux max v(out) from=2u to=19u
meas tran out_low find v(out) at=39u
meas tran out_high find v(out) at=59u
meas tran dd_low avg i(vd) from=30u to=39u
meas tran dd_high avg i(vd) from=50u to=59u
meas tran dd_max avg i(vd) from=90u to=100u
* Edges that never come read as the 20 us to the next phase.
let up_gap = v(out) - 0.5*v(vdd18) - 10*(time lt 40e-6) + 10*(time gt 59.9e-6)
let down_gap = v(out) - 0.5*v(vdd18) + 10*(time lt 60e-6) - 10*(time gt 79.9e-6)
meas tran up_at when up_gap=0 rise=1 from=39u
meas tran down_at when down_gap=0 fall=1 from=59u
let noaux_v = out_noaux
let low_v = out_low
let high_v = out_high
let idd_low_ua = -1e6*dd_low
let idd_high_ua = -1e6*dd_high
let idd_max_ua = -1e6*dd_max
let rise_ns = 1e9*(up_at - 40.01e-6)
let fall_ns = 1e9*(down_at - 60.01e-6)
print noaux_v
print low_v
print high_v
print idd_low_ua
print idd_high_ua
print idd_max_ua
print rise_ns
print fall_ns
.endc
.end
