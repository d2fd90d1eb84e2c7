retry: footer gate release and ring restart after the logic supply collapses
.include ../spice/wickstart.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.param tphi = 40n
.param phi_start = 0.8u
.param collapse = 3u

* SOURCE
vsrc src_open 0 pwl(0 0 10n 0 110n {vsrc})
rsrc src_open vin 5

* ANALOG CORE
* converter enable input and the synchroniser flop on pg18
xdut vin 0 vaux en vdd18 pg18 pump_phi pump_phib wickstart_core
cen en 0 20f
cpg pg18 0 5f

* START-UP KICK
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.4n 0 0.80u 0)

* FAILING CONVERTER
* holds the auxiliary rail and raises the logic supply, then lets both go at the collapse
vlogic logic 0 pwl(0 0 100n 0 400n {vdd} {collapse} {vdd} {collapse + 1u} 0)
rlogic logic vdd18 1
vconv conv 0 1.0
vhold hold 0 pwl(0 1 {collapse} 1 {collapse + 10n} 0)
sconv conv vaux hold 0 converter
.model converter sw(vt=0.5 vh=0.1 ron=1k roff=1t)

* PHASE DRIVERS
* sequencer timing at a 50 MHz clock; the phases stop at the collapse, as the sequencer is reset
vphi phi_in 0 pulse(0 {vdd} {phi_start} {edge} {edge} {tphi/4 - edge} {tphi} 55)
vphib phib_in 0 pulse({vdd} 0 {phi_start + tphi/2} {edge} {edge} {tphi/4 - edge} {tphi} 55)
xdphi phi_in vdd18 0 0 vdd18 vdd18 pump_phi sky130_fd_sc_hd__and2_0
xdphib phib_in 0 vdd18 0 0 vdd18 vdd18 pump_phib sky130_fd_sc_hd__nor3b_1
* sequencer output wires
cphi pump_phi 0 10f
cphib pump_phib 0 10f

* RESTART KICKS
* One noise sample of 0.80 uA for 0.4 ns every 5 us after the collapse. A single sample starts the
* ring later than the continuous kick does, so the restart time is an upper bound, to within 5 us.
ikick 0 xdut.d13 pulse(0 0.80u {collapse} 50p 50p 0.4n 5u)

* MONITORS
brec margin 0 v = v(xdut.vg) - 0.8 * v(vin)
bdiff diff 0 v = v(xdut.d13) - v(xdut.d24)

.control
set num_threads=1
let t_collapse = 3u

* The ring starts, is stopped by the pump, and must start again by itself after the collapse. The
* start-up noise is set to zero once the ring is off, because its 0.4 ns steps would cost about 7 CPU s
* per microsecond of the recovery, and the run ends 1 us after the swing passes 30 mV.
save v(xdut.vg) v(diff) v(pump_phi) v(xdut.xneg.gate3) v(xdut.xneg.gate4)
stop when time > 1.5u
tran 0.1n 400u 0 10n
alter @itr[pwl] = [ 0 0 1 0 ]
delete all
stop when v(diff) > 0.015
resume
let t_restart = time[length(time) - 1]
let t_end = t_restart + 1u
let t_window = t_restart + 0.7u
delete all
stop when time > $&t_end
if t_restart < 400u
  resume
end

* RING BEFORE AND AFTER SHUT-DOWN
meas tran run_max max v(diff) from=0.5u to=0.75u
meas tran run_min min v(diff) from=0.5u to=0.75u
meas tran off_max max v(diff) from=2.7u to=3u
meas tran off_min min v(diff) from=2.7u to=3u
meas tran phi_first when v(pump_phi)=0.9 rise=1
meas tran vg_low when v(xdut.vg)=-0.6 fall=1
let swing_run_mv = (run_max - run_min) * 1e3
let swing_off_mv = (off_max - off_min) * 1e3
let vneg_time_us = (vg_low - phi_first) * 1e6

* RELEASE AFTER THE COLLAPSE
meas tran vg_off find v(xdut.vg) at=3u
meas tran gate3_min min v(xdut.xneg.gate3) from=3u to=$&t_restart
meas tran gate4_min min v(xdut.xneg.gate4) from=3u to=$&t_restart
meas tran gate3_10us find v(xdut.xneg.gate3) at=13u
meas tran gate4_10us find v(xdut.xneg.gate4) at=13u

* RESTART
meas tran vg_restart find v(xdut.vg) at=$&t_restart
meas tran end_max max v(diff) from=$&t_window to=$&t_end
meas tran end_min min v(diff) from=$&t_window to=$&t_end
let restart_us = (t_restart - t_collapse) * 1e6
let swing_restart_mv = (end_max - end_min) * 1e3
* a ring that was never stopped has not restarted
if t_restart < t_collapse
  let swing_restart_mv = 0
end

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print swing_run_mv swing_off_mv vneg_time_us vg_off gate3_min gate4_min gate3_10us gate4_10us
print restart_us vg_restart swing_restart_mv tran_cpu_s
.endc
.end
