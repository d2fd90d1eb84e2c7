* rise: auxiliary rail charge-up from a source step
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
* RISE
* The run stops once vaux is past 0.8 V, and a rail still short of it at 8.5 us has missed the
* 8 us limit whatever comes later.
save v(vaux) v(en) v(src_open) i(vsrc) v(xdut.xring.g1) v(xdut.xring.g2) v(xdut.xring.g3) v(xdut.xring.g4)
stop when v(vaux) > 0.81
tran 50p 8.5u
delete all
let t_end = time[length(time) - 1]
let t_cross = 0
meas tran t_cross when v(vaux)=0.8 cross=1
if t_cross > 0
  let t_aux_us = t_cross * 1e6
  meas tran i_rise avg i(vsrc) from=0 to=t_cross
else
  * not reached: report the run length, which misses the limit
  let t_aux_us = t_end * 1e6
  meas tran i_rise avg i(vsrc) from=0 to=t_end
end
let v_open = v(src_open)[length(time) - 1]
let p_src_mw = -i_rise * v_open * 1000
let vaux_end_v = v(vaux)[length(time) - 1]
print t_aux_us p_src_mw vaux_end_v

* ENABLE ON THE REAL RAMP
* en counts once it passes half of vaux with vaux above 0.3 V. A detector that never fires prints
* no level, so its row has no value and fails.
let en_gap = v(en) - 0.5 * v(vaux) - (v(vaux) lt 0.3)
let t_en = 0
meas tran t_en when en_gap=0 rise=1
if t_en > 0
  meas tran en_at find v(vaux) at=t_en
  let en_rise_v = en_at
  print en_rise_v
end

* GATE BIAS SETTLING
* as in bench osc, with the final level taken over the last 0.5 us of the run
let gate_cm = (v(xdut.xring.g1) + v(xdut.xring.g2) + v(xdut.xring.g3) + v(xdut.xring.g4)) / 4
let final_start = t_end - 0.5u
meas tran cm_final avg gate_cm from=$&final_start to=$&t_end
let settle = 0
let window_start = 10n
while window_start < final_start
  let window_stop = window_start + 50n
  meas tran cm_window avg gate_cm from=$&window_start to=$&window_stop
  if abs(cm_window - cm_final) > 0.1 * abs(cm_final)
    let settle = window_stop
  end
  let window_start = window_stop
end
let bias_settle_us = settle * 1e6
print bias_settle_us

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print tran_cpu_s
.endc
.end
