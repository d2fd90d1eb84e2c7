* osc: ring start-up and sustained swing from the source alone
.include ../spice/wickstart.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* CHIP SIDE, NOT POWERED
vdd vdd18 0 0
vphi phi 0 0
vphib phib 0 0
* converter enable input and the synchroniser flop on pg18
cen en 0 20f
cpg pg18 0 5f
xdut vin 0 vaux en vdd18 pg18 phi phib wickstart_core

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.4n 0 0.80u 0)

.control
tran 50p 3u
let swing = v(xdut.d13) - v(xdut.d24)

* GATE BIAS SETTLING
* Last 50 ns window whose mean gate level lies more than 10% off its final level. A window spans
* about 30 cycles, so the ring's own ripple does not count.
let gate_cm = (v(xdut.xring.g1) + v(xdut.xring.g2) + v(xdut.xring.g3) + v(xdut.xring.g4)) / 4
meas tran cm_final avg gate_cm from=2.5u to=3u
let settle = 0
let window_start = 10n
while window_start < 2.5u
  let window_stop = window_start + 50n
  meas tran cm_window avg gate_cm from=$&window_start to=$&window_stop
  if abs(cm_window - cm_final) > 0.1 * abs(cm_final)
    let settle = window_stop
  end
  let window_start = window_stop
end
let bias_settle_us = settle * 1e6
let gate_bias_mv = cm_final * 1000

* SWING AND FREQUENCY
meas tran swing_pp pp swing from=2.9u to=3u
let swing_mv = swing_pp * 1000
let t1 = 0
let t2 = 0
meas tran t1 when swing=0 rise=1 td=2.85u
meas tran t2 when swing=0 rise=41 td=2.85u
if t2 > t1
  let freq_mhz = 40 / (t2 - t1) / 1e6
else
  let freq_mhz = 0
end

* HEADROOM
meas tran vin_avg avg v(vin) from=2.9u to=3u
meas tran drain_avg avg v(xdut.d13) from=2.9u to=3u
meas tran src_avg avg v(xdut.src) from=2.9u to=3u
meas tran open_avg avg v(src_open) from=2.9u to=3u
let source_drop_mv = (open_avg - vin_avg) * 1000
let inductor_drop_mv = (vin_avg - drain_avg) * 1000
let footer_drop_mv = src_avg * 1000
let headroom_mv = (drain_avg - src_avg) * 1000
print swing_mv freq_mhz source_drop_mv inductor_drop_mv footer_drop_mv headroom_mv
print bias_settle_us gate_bias_mv

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
