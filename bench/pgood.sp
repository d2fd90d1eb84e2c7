Power-good detector: rising trip, fall, hysteresis, start-up glitch, lag, quiescent current, and en on slow ramps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/pgood.spice
.include spice/lshift.spice
.param vdd=1.8

* SUPPLIES
* vaux through the pump's order of source resistance onto the 20 pF reservoir, vdd18 up
* within the first microsecond, or from the converter model once that is armed
vs src 0 pwl(0 0 10u 0.45 3010u 0.75 3030u 0.85 3040u 0.85 3041u 0.8 3080u 0.8)
rs src vaux 1k
caux vaux 0 20p
bvd dsrc 0 v = v(arm) > 0.5 ? {vdd} * min(max(v(ramp) - 0.5, 0), 1) : {vdd} * min(time / 1u, 1)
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

* CONVERTER MODEL
* The macro bench's converter, armed for the last run only. Once en passes half of vaux it draws
* 1 uA from vaux for the 1.5 us that vdd18 takes to come up, then holds vaux at 1.0 V through
* 1 kohm. Losing en restarts it from zero. The ramp's charge and discharge are weighed by on
* rather than switched, because a detector whose pg sits at half of vaux otherwise stalls the run.
varm arm 0 0
bon on 0 v = v(arm) * (0.5 + 0.5 * tanh((v(pg) - 0.5 * v(vaux)) / 0.01)) * (0.5 + 0.5 * tanh((v(vaux) - 0.3) / 0.01))
bramp 0 ramp i = v(on) * (v(ramp) < 3 ? 1e-6 : 0) - (1 - v(on)) * 1e-3 * v(ramp)
cramp ramp 0 1p
bstart vaux 0 i = v(on) * (v(ramp) < 1.5 ? 1e-6 : 0)
bhold 0 vaux i = v(ramp) >= 1.5 ? (1.0 - v(vaux)) / 1k : 0

.control
* Every run starts from an unpowered macro (uic). The detector latches, so an operating point
* taken partway up a ramp could settle in either state.

* TRIP AND QUIESCENT CURRENT
* The ramp slows to 0.1 mV/us at 0.45 V, well below the lowest trip, so the detector has settled
* before it can switch. Halving that rate moves the trip by under 1 mV at ss, 70 C. The current
* is read with pg high and vaux held at 0.8 V, after the reservoir has settled.
tran 1u 3080u uic
let rise_gap = v(pg) - 0.5*v(vaux) - 10*(time lt 8e-6) + 10*(time gt 3029e-6)
meas tran trip_at find v(vaux) when rise_gap=0 rise=1 from=5u
meas tran vaux_current avg i(vs) from=3060u to=3080u
* A missing trip reads as the ramp end (0.85 V) and a latched start as 0.36 V, where the window opens.
let trip_v = trip_at
let iq_ua = -1e6*vaux_current
print trip_v
print iq_ua

* FALL AND HYSTERESIS
* A fast rise to 1 V sets the hold, then vaux falls from 0.8 to 0.25 V at 0.5 mV/us, slow
* against the hold branches, which run at a few nanoamperes near the fall level.
alter vs pwl = [ 0 0 10u 0.4 15u 1.0 40u 1.0 50u 0.8 1150u 0.25 ]
tran 1u 1150u uic
let fall_gap = v(pg) - 0.5*v(vaux) + 10*(time lt 51e-6) - 10*(time gt 1140e-6)
meas tran fall_at find v(vaux) when fall_gap=0 fall=1 from=45u
* pg still high at the ramp end reads as 0.25 V
let fall_v = fall_at
let hysteresis_mv = 1000*(tran1.trip_v - fall_v)
print fall_v
print hysteresis_mv

* START-UP GLITCH
* 0 to 1 V in 1 us from an unpowered macro
alter vs pwl = [ 0 0 1u 1.0 3u 1.0 ]
tran 2n 3u uic
meas tran half_at when v(vaux)=0.5 rise=1
meas tran glitch_max max v(pg) from=0 to=$&half_at
let glitch_v = glitch_max
print glitch_v

* LAG ON A FAST RAIL
* A 1 V step through 75 kohm and 150 kohm into the reservoir, time constants of 1.5 and 3 us,
* brackets the rail's charge-up from the pump. The level is read where pg passes vaux/2, with
* the window opening at 0.35 V. pg high at the window reads as 0.35 V, and no rise as 1 V.
alter vs pwl = [ 0 0 10n 1.0 14u 1.0 ]
alter rs = 75k
tran 5n 8u uic
meas tran open_at when v(vaux)=0.35 rise=1
let lag_gap = v(pg) - 0.5*v(vaux) - 10*(time lt open_at) - 10*(time gt 7.9e-6)
meas tran dyn_fast_at find v(vaux) when lag_gap=0 rise=1
let dyn_trip_fast_v = dyn_fast_at
print dyn_trip_fast_v

alter rs = 150k
tran 10n 14u uic
meas tran open_at when v(vaux)=0.35 rise=1
let lag_gap = v(pg) - 0.5*v(vaux) - 10*(time lt open_at) - 10*(time gt 13.9e-6)
meas tran dyn_slow_at find v(vaux) when lag_gap=0 rise=1
let dyn_trip_slow_v = dyn_slow_at
print dyn_trip_slow_v
let dyn_trip_v = dyn_trip_slow_v
if tran4.dyn_trip_fast_v > dyn_trip_slow_v
  let dyn_trip_v = tran4.dyn_trip_fast_v
end
print dyn_trip_v

* SLOW RAMP UNDER THE START LOAD
* The source rises from 0 V at 0.5 mV/us behind 200 kohm, the pump's output resistance at ff_hot,
* so the converter's start load pulls the rail back by up to about 60 mV before the converter
* takes over. The run starts from the operating point of the unpowered macro.
alter varm dc = 1
alter rs = 200k
alter vs pwl = [ 0 0 1800u 0.9 ]
tran 200n 1800u

* en edges after its first rise, counted where vaux is above 0.3 V as the converter counts them.
* A detector that never rises, or rises too late to be watched, prints no count.
let live_gap = v(pg) - 0.5*v(vaux) - (v(vaux) le 0.3)
let first_rise = 0
meas tran first_rise when live_gap=0 rise=1
let en_high = live_gap gt 0
let points = length(en_high)
let en_flips = floor(mean(abs(en_high[1,points-1] - en_high[0,points-2])) * (points - 1) + 0.5)
if first_rise > 0
  if first_rise < 1780e-6
    let en_edges = en_flips - 1
    print en_edges
  end
end

* highest pg less half of vaux while the rail first rises to 0.5 V, from the first step after 0 V
meas tran low_end when v(vaux)=0.5 rise=1
let low_gap = (v(pg) - 0.5*v(vaux)) - 10*(time le 0) - 10*(time gt low_end)
let low_hold_v = vecmax(low_gap)
print low_hold_v

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
