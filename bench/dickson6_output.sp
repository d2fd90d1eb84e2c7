* dickson6_output: open-circuit pump output from the ring's weakest drain swing
.include ../spice/dickson6.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* RING DRAINS
* 110 mV a drain (441.5 mV differential peak to peak, bench osc at ss_cold from 120 mV, the lower of
* ss_cold and tt) at 600 MHz, about vin, where the stage inductors hold the drains. That swing was
* taken with the pump in the tank, so its capacitance is already tuned out, and the series
* resistance of the two parallel inductors (39.3 ohm each) is what is left between tank and phase.
vpha drive_a vin sin(0 110m 600meg 20n)
vphb drive_b vin sin(0 -110m 600meg 20n)
rpha drive_a phia 19.65
rphb drive_b phib 19.65

* RAIL
* 1 pF rather than the 20 pF of caux, so the rail settles within the run
caux vaux 0 1p

* vg on vin, as before hand-over
xdut vin vin phia phib vaux 0 dickson6

.control
* OPEN-CIRCUIT OUTPUT
* The rail is read at 10 us. Where it is still rising (ss_cold) the figure is a lower bound, and the
* drift over the last microsecond is printed beside it.
save v(vaux) v(vin)
tran 100p 10u
meas tran vaux_end avg v(vaux) from=9.95u to=10u
meas tran vaux_prev avg v(vaux) from=8.95u to=9u
meas tran vin_end avg v(vin) from=9.95u to=10u
let vaux_open_v = vaux_end
let drift_mv_per_us = (vaux_end - vaux_prev) * 1e3
let gain_v = vaux_end - vin_end
print vaux_open_v drift_mv_per_us gain_v

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
