* macro: whole macro with its sequencer, from a source step to 20 us past done
.include ../spice/wickstart.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* CONVERTER MODEL
* Stands for the chip's boost converter, which is outside the macro. Once en passes half of vaux it
* starts a ramp clock; vdd18 rises over 1 us from 0.5 us after en, the converter draws 1 uA from vaux
* until vdd18 is up, then holds vaux at 1.0 V through 1 kOhm. Losing en restarts it from zero.
bon on 0 v = (0.5 + 0.5 * tanh((v(en) - 0.5 * v(vaux)) / 0.01)) * (0.5 + 0.5 * tanh((v(vaux) - 0.3) / 0.01))
bramp 0 ramp i = v(on) > 0.5 ? (v(ramp) < 3 ? 1e-6 : 0) : -1e-3 * v(ramp)
cramp ramp 0 1p
bconv vconv 0 v = {vdd} * min(max(v(ramp) - 0.5, 0), 1)
rconv vconv vdd18 1
cdec vdd18 0 100p
bstart vaux 0 i = (v(on) > 0.5 && v(ramp) < 1.5) ? 1e-6 : 0
bhold 0 vaux i = v(ramp) >= 1.5 ? (1.0 - v(vaux)) / 1k : 0

* CHIP LOGIC SIDE
* clock from the vdd18 domain with 100 ps edges; rst_n follows vdd18 once it is up
* The clock is held low until en, where vdd18 is still at zero, and then runs at 50 MHz. Some 3 us after
* done, once the ring has stopped, it drops to the 1 MHz pin minimum. Its edges set most of the steps.
vck ck01 0 pulse(0 1 1 100p 100p 9.9n 20n)
bclk clk0 0 v = v(vdd18) * v(ck01)
rclk clk0 clk 50
brst rst0 0 v = v(ramp) > 1.6 ? v(vdd18) : 0
rrst rst0 rst_n 1k
crst rst_n 0 10f
cen en 0 20f

xdut vin 0 vaux en vdd18 clk rst_n done wickstart

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.xcore.d13 trrandom(2 0.4n 0 0.80u 0)

* SWING ENVELOPE
* peak detector on the differential drain swing, 1 ns attack and 50 ns decay
benv 0 env i = abs(v(xdut.xcore.d13) - v(xdut.xcore.d24)) > v(env) ? (abs(v(xdut.xcore.d13) - v(xdut.xcore.d24)) - v(env)) * 1e-3 : -v(env) / 50k
cenv env 0 1p

* KLU: the sequencer's 467 transistors make this the largest matrix of the project, 1.5 times faster
.option klu

.control
save v(on) v(en) v(done) v(env) v(xdut.xcore.d13) v(xdut.xcore.d24) v(xdut.xcore.vg) i(vsrc) v(vaux) v(vdd18)
let t_stop = 26u
let t_wait = 30u
let t_last = 0

* KICK UNTIL THE RING RUNS
* The kick's 0.4 ns steps would hold the whole run to that step, so it is set to zero once the
* envelope passes 30 mV, or at 4 us for a ring that has not started by then.
stop when v(env) > 30m
stop when time > 4u
tran 1n 40u
alter @itr[pwl] = [ 0 0 1 0 ]
let t_last = time[length(time) - 1]

* CLOCK FROM EN
delete all
stop when v(on) > 0.5
stop when time > $&t_wait
if t_last < t_wait
  resume
end
alter @vck[pulse] = [ 0 1 0 100p 100p 9.9n 20n ]
let t_last = time[length(time) - 1]

* WAIT FOR DONE
delete all
stop when v(done) > 0.9
stop when time > $&t_wait
if t_last < t_wait
  resume
end
let t_last = time[length(time) - 1]

* RUN END
* 26 us, or 2 us past done where done comes late (en and done are awaited up to 30 us), so the
* ring has stopped before the last microsecond that the figures read
if t_last + 2u > t_stop
  let t_stop = t_last + 2u
end

* RING OFF, 3 US PAST DONE
* stop inside the clock's low half, 12 ns into a 20 ns cycle, so the switch makes no runt pulse
let t_slow = (floor((t_last + 3u) / 20n) + 0.6) * 20n
delete all
stop when time > $&t_slow
stop when time > $&t_stop
if t_last < t_stop
  resume
end
let t_last = time[length(time) - 1]
delete all
stop when v(env) < 0.5m
stop when time > $&t_stop
if t_last < t_stop
  resume
end
let t_last = time[length(time) - 1]

* SLOW CLOCK
* The first slow edge comes 0.5 us after the switch, with the clock low until then. The 1 ns step
* limit stays: with it lifted, the steps between slow edges grew to hundreds of ns and the
* sequencer's flops lost their state (done fell at 16.5 us at tt).
let t_first = t_last + 0.5u
alter @vck[pulse] = [ 0 1 $&t_first 100p 100p 499.9n 1u ]
delete all
stop when time > $&t_stop
if t_last < t_stop
  resume
end
let t_last = time[length(time) - 1]
let t_end_us = t_last * 1e6

* events that may not happen keep a default that misses the row
let t_en = t_stop
let t_done = t_stop
let t_down = t_stop
meas tran t_en when v(on)=0.5 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_down when v(env)=1m fall=last
* The end values are read 1 ns early, because the last time point can fall a hair short of the end
* and a find at the very end then finds nothing.
let t_read = t_stop - 1n
let t_late = t_stop - 1u
let t_period = t_stop - 2u
meas tran env_end find v(env) at=$&t_read
if env_end > 1m
  let t_down = t_stop
end
let t_off_us = t_down * 1e6
let t_done_us = t_done * 1e6
let t_en_us = t_en * 1e6
let swing = v(xdut.xcore.d13) - v(xdut.xcore.d24)
meas tran swing_late pp swing from=$&t_late to=$&t_stop
let swing_off_mv = swing_late * 1000
* a ring that never ran was shut down by nothing, so the figures are made to miss their rows
meas tran env_run max v(env) from=0 to=$&t_en
if env_run < 0.03
  let swing_off_mv = 1000
  let t_off_us = t_stop * 1e6
end
* a run that stopped short of its end has not shown the ring staying off
if t_last < t_stop - 1p
  let swing_off_mv = 1000
  let t_off_us = t_stop * 1e6
end
meas tran en_end_v find v(en) at=$&t_read
meas tran vg_end_v find v(xdut.xcore.vg) at=$&t_read
* one whole phi period of the slow clock
meas tran iin_end avg i(vsrc) from=$&t_period to=$&t_stop
let iin_end_ua = abs(iin_end) * 1e6

* DATASHEET WAVEFORMS
* the start-up plot of the datasheet reads this file from the run folder
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(vaux) v(en) v(vdd18) v(done) v(xdut.xcore.vg) v(env)

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print t_en_us t_done_us t_off_us t_end_us swing_off_mv en_end_v vg_end_v iin_end_ua tran_cpu_s
.endc
.end
