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
* 50 MHz clock from the vdd18 domain with 100 ps edges; rst_n follows vdd18 once it is up
vck ck01 0 pulse(0 1 0 100p 100p 9.9n 20n)
bclk clk0 0 v = v(vdd18) * v(ck01)
rclk clk0 clk 50
brst rst0 0 v = v(ramp) > 1.6 ? v(vdd18) : 0
rrst rst0 rst_n 1k
crst rst_n 0 10f
cen en 0 20f

xdut vin 0 vaux en vdd18 clk rst_n done wickstart

* START-UP NOISE
* 0.79 uA rms over 0 to 1.6 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.xcore.d13 trrandom(2 0.31n 0 0.79u 0)

* SWING ENVELOPE
* peak detector on the differential drain swing, 1 ns attack and 50 ns decay
benv 0 env i = abs(v(xdut.xcore.d13) - v(xdut.xcore.d24)) > v(env) ? (abs(v(xdut.xcore.d13) - v(xdut.xcore.d24)) - v(env)) * 1e-3 : -v(env) / 50k
cenv env 0 1p

* KLU: the sequencer's 467 transistors make this the largest matrix of the project, 1.5 times faster
.option klu

.control
* The kick's 0.31 ns steps would hold the whole run to that step, so it is set to zero once the ring
* is running, and the run continues with steps of up to 1 ns.
stop when time > 1.5u
tran 50p 26u 0 1n
alter @itr[pwl] = [ 0 0 1 0 ]
delete all
resume

* events that may not happen keep a default that misses the row
let t_en = 26e-6
let t_done = 26e-6
let t_down = 26e-6
meas tran t_en when v(on)=0.5 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_down when v(env)=1m fall=last
meas tran env_end find v(env) at=26u
if env_end > 1m
  let t_down = 26e-6
end
let t_off_us = t_down * 1e6
let t_done_us = t_done * 1e6
let t_en_us = t_en * 1e6
let swing = v(xdut.xcore.d13) - v(xdut.xcore.d24)
meas tran swing_late pp swing from=25u to=26u
let swing_off_mv = swing_late * 1000
* a ring that never ran was shut down by nothing, so the figures are made to miss their rows
meas tran env_run max v(env) from=0 to=$&t_en
if env_run < 0.03
  let swing_off_mv = 1000
  let t_off_us = 26
end
meas tran en_end_v find v(en) at=26u
meas tran vg_end_v find v(xdut.xcore.vg) at=26u
meas tran iin_end avg i(vsrc) from=25u to=26u
let iin_end_ua = abs(iin_end) * 1e6
print t_en_us t_done_us t_off_us swing_off_mv en_end_v vg_end_v iin_end_ua
.endc
.end
