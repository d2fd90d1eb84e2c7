* model_pgood: power-good trip, fall, lag and load current, and the level shifter's delay
.include ../spice/pgood.spice
.include ../spice/lshift.spice

* SUPPLIES
* vaux through the pump's order of output resistance, vdd18 up from the start
vs src 0 pwl(0 0 10u 0.5 30u 0.5 630u 0.8 660u 0.8)
rs src vaux 1k
vd logic 0 {vdd}
rd logic vdd18 10

* DETECTOR AND ITS LOADS
xpg vaux 0 en pgood
* converter enable input and the synchroniser flop on pg18
cen en 0 20f
xls en vaux vdd18 0 pg18 lshift
cpg pg18 0 5f

.control
* Every run starts from an unpowered detector (uic), because it latches.

* TRIP AND LOAD CURRENT
* 0.5 mV/us through the trip, slow against the mirror's lag
tran 500n 660u uic
let rise_gap = v(en) - 0.5 * v(vaux) - 10 * (time lt 31e-6)
meas tran pgood_trip_v find v(vaux) when rise_gap=0 rise=1
meas tran low_current avg i(vs) from=25u to=30u
meas tran pgood_low_v avg v(vaux) from=25u to=30u
meas tran high_current avg i(vs) from=650u to=660u
let pgood_low_na = -low_current * 1e9
let pgood_hold_na = -high_current * 1e9
print pgood_trip_v pgood_low_v pgood_low_na pgood_hold_na

* FALL
* up to 1 V to set the hold, then down at 0.05 mV/us, slow enough for the nanoampere keeper
alter vs pwl = [ 0 0 10u 0.4 15u 1.0 40u 1.0 41u 0.7 60u 0.7 12060u 0.1 ]
tran 10u 12060u uic
let fall_gap = v(en) - 0.5 * v(vaux) + 10 * (time lt 61e-6)
meas tran pgood_fall_v find v(vaux) when fall_gap=0 fall=1
print pgood_fall_v

* LAG AND LEVEL SHIFT
* 0.3 V/us, about the rate of the auxiliary rail near the trip
alter vs pwl = [ 0 0 3.333u 1.0 6u 1.0 ]
tran 1n 6u uic
let vaux = v(vaux)
let en = v(en)
let pg18 = v(pg18)
set wr_singlescale
set wr_vecnames
wrdata model_pgood.txt vaux en pg18
.endc
.end
