* rise: auxiliary rail charge-up from a source step, and the pump load line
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

* LOAD-LINE PROBE
* open during the rise; the second run closes it onto 0.8 V
rhold vaux hold 1e12
vhold hold 0 0.8

* START-UP NOISE
* 0.79 uA rms over 0 to 1.6 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.31n 0 0.79u 0)

.control
* RISE
tran 50p 10u
let t_cross = 0
meas tran t_cross when v(vaux)=0.8 cross=1
meas tran vaux_end find v(vaux) at=10u
if t_cross > 0
  let t_aux_us = t_cross * 1e6
  meas tran i_rise avg i(vsrc) from=0 to=t_cross
else
  * not reached: report the run length, which misses the limit
  let t_aux_us = 10
  meas tran i_rise avg i(vsrc) from=0 to=10u
end
meas tran v_open find v(src_open) at=10u
let p_src_mw = -i_rise * v_open * 1000
let vaux_end_v = vaux_end
print t_aux_us p_src_mw vaux_end_v

* LOAD LINE AT 0.8 V
alter rhold = 10
tran 50p 2u
meas tran i_hold avg i(vhold) from=1.5u to=2u
let pump_ua_at_800mv = i_hold * 1e6
print pump_ua_at_800mv
.endc
.end
