* rail: highest auxiliary rail from the source alone, converter absent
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

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.4n 0 0.80u 0)

.control
save v(vaux)
tran 50p 7u

meas tran vaux_max_v max v(vaux)
meas tran vaux_end_v find v(vaux) at=7u
meas tran vaux_6us_v find v(vaux) at=6u
let vaux_drift_mv = (vaux_end_v - vaux_6us_v) * 1e3
print vaux_drift_mv

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
