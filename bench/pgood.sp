Power-good detector: rising trip, fall, start-up glitch and quiescent current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pgood.spice
.include spice/lshift.spice
.param vdd=1.8

* SUPPLIES
* vaux through the pump's order of source resistance, vdd18 up within the first microsecond
vs src 0 pwl(0 0 20u 0.55 420u 0.75 440u 0.85 450u 0.85 451u 0.8 490u 0.8)
rs src vaux 1k
vd dsrc 0 pwl(0 0 1u {vdd})
rd dsrc vdd18 10

* DETECTOR AND ITS LOADS
xpg vaux 0 pg pgood
* converter enable: wire and one gate input on the auxiliary rail
cen pg 0 3f
xen pg 0 0 vaux vaux enb sky130_fd_sc_hd__inv_1
* 1.8 V side: level shifter into the synchroniser flop
xls pg vaux vdd18 0 pg18 lshift
cw18 pg18 0 2f
xff 0 pg18 vdd18 0 0 vdd18 vdd18 q sky130_fd_sc_hd__dfrtp_1

.control
* Every run starts from an unpowered macro (uic). The detector latches, so an operating point
* taken partway up a ramp could settle in either state.

* TRIP AND QUIESCENT CURRENT
* The 0.5 mV/us part from 0.55 to 0.75 V reads within 1 mV of a ten times slower ramp. The
* large mirror lags by about 1.4 us, which costs 9 mV at 2.25 mV/us.
tran 500n 490u uic
let rise_gap = v(pg) - 0.5*v(vaux) - 10*(time lt 13e-6) + 10*(time gt 439e-6)
meas tran trip_at find v(vaux) when rise_gap=0 rise=1 from=10u
meas tran vaux_current avg i(vs) from=470u to=490u
* A missing trip reads as the ramp end (0.85 V) and a latched start as 0.36 V, where the window opens.
let trip_v = trip_at
let iq_ua = -1e6*vaux_current
print trip_v
print iq_ua

* FALL
* A fast rise to 1 V sets the hold before the long steps start: a 10 us step can rest on the
* latch's unstable balance point. The 0.05 mV/us ramp down is slow enough for the nanoampere hold.
alter vs pwl = [ 0 0 10u 0.4 15u 1.0 40u 1.0 41u 0.8 60u 0.8 16060u 0.05 ]
tran 10u 16060u uic
let fall_gap = v(pg) - 0.5*v(vaux) + 10*(time lt 61e-6) - 10*(time gt 16050e-6)
meas tran fall_at find v(vaux) when fall_gap=0 fall=1 from=55u
* pg still high at the ramp end reads as 0.05 V
let fall_v = fall_at
print fall_v

* START-UP GLITCH
* 0 to 1 V in 1 us from an unpowered macro
alter vs pwl = [ 0 0 1u 1.0 3u 1.0 ]
tran 2n 3u uic
meas tran half_at when v(vaux)=0.5 rise=1
meas tran glitch_max max v(pg) from=0 to=$&half_at
let glitch_v = glitch_max
print glitch_v
.endc
.end
