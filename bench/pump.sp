* pump: current that the pump delivers into the auxiliary rail held at 0.8 V
.include ../spice/wickstart.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* CHIP SIDE, NOT POWERED
vdd vdd18 0 0
vphi phi 0 0
vphib phib 0 0
cen en 0 20f
cpg pg18 0 5f
xdut vin 0 vaux en vdd18 pg18 phi phib wickstart_core

* RAIL HOLD
* 10 ohm onto 0.8 V from the start; the detector and the clamp stay on the rail, so the figure is
* what is left for caux
vhold hold 0 0.8
rhold vaux hold 10

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.4n 0 0.80u 0)

.control
save i(vhold) v(xdut.d13) v(xdut.d24)
tran 50p 2u
meas tran i_hold avg i(vhold) from=1.5u to=2u
let pump_ua_at_800mv = i_hold * 1e6
let swing = v(xdut.d13) - v(xdut.d24)
meas tran swing_pp pp swing from=1.9u to=2u
let swing_mv = swing_pp * 1000
print pump_ua_at_800mv swing_mv

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
