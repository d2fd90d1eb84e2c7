off: input current after shut-down, auxiliary rail held by the converter
.include ../spice/wickstart.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.param tphi = 40n
.param phi_start = 0.6u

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

* CONVERTER
* holds the auxiliary rail and the logic supply from the start, and does not load vin
vconv conv 0 1.0
rconv conv vaux 1k
vlogic logic 0 pwl(0 0 100n 0 400n {vdd})
rlogic logic vdd18 1

* PHASE DRIVERS
* sequencer timing at a 50 MHz clock, each phase high for 10 ns with 10 ns gaps, started once the
* ring is running; the kit's and2_0 and nor3b_1 are the sequencer's own output cells
vphi phi_in 0 pulse(0 {vdd} {phi_start} {edge} {edge} {tphi/4 - edge} {tphi})
vphib phib_in 0 pulse({vdd} 0 {phi_start + tphi/2} {edge} {edge} {tphi/4 - edge} {tphi})
xdphi phi_in vdd18 0 0 vdd18 vdd18 pump_phi sky130_fd_sc_hd__and2_0
xdphib phib_in 0 vdd18 0 0 vdd18 vdd18 pump_phib sky130_fd_sc_hd__nor3b_1
* sequencer output wires
cphi pump_phi 0 10f
cphib pump_phib 0 10f

.control
set num_threads=1
save v(xdut.vg) v(xdut.d13) v(xdut.d24) v(pump_phi) i(vsrc)

* The kick is set to zero 0.7 us after the first phase, once the ring has stopped, because its 0.4 ns
* steps would cost about 7 CPU s per microsecond while the pump rails settle.
stop when time > 1.3u
tran 0.1n 24u 0 10n
alter @itr[pwl] = [ 0 0 1 0 ]

* SHUT-DOWN CHECK
* A ring still swinging at 6 us, 5.4 us after the first phase, has not been shut down. The rest of
* the run would only repeat that at the full cost of a running ring, so the run ends there.
delete all
stop when time > 6u
resume
let check = v(xdut.d13) - v(xdut.d24)
meas tran check_max max check from=5.5u to=6u
meas tran check_min min check from=5.5u to=6u
if (check_max - check_min) < 0.03
  delete all
  resume
end
let t_end = time[length(time) - 1]

* RING BEFORE SHUT-DOWN
let diff = v(xdut.d13) - v(xdut.d24)
meas tran run_max max diff from=0.35u to=0.55u
meas tran run_min min diff from=0.35u to=0.55u
let swing_run_mv = (run_max - run_min) * 1e3

* SHUT-DOWN
* vg below -0.65 V holds the drawn footer to 0.2 uA at ff, 70 C with 0.3 V across it (a DC sweep of the
* extracted footer alone, run outside CI, gave 0.59 uA at -0.6 V)
let vg_target = -0.65
meas tran phi_first when v(pump_phi)=0.9 rise=1
* a target not reached within the run reads as the run's end
let vg_low = 24e-6
meas tran vg_low when v(xdut.vg)=$&vg_target fall=1
let vneg_time_us = (vg_low - phi_first) * 1e6

* LATE WINDOW, 100 PHI PERIODS
* The dickson6 nodes recharge from the held rail for some 20 us at ss, 70 C, and their displacement
* current flows back into the source, so the window closes the run. A run ended at the shut-down
* check reads its last half microsecond, where the ring still runs.
if t_end > 23.9u
  let window_start = 20u
  let early_start = 16u
else
  let window_start = t_end - 0.5u
  let early_start = t_end - 1u
end
meas tran isrc_avg avg i(vsrc) from=$&window_start to=$&t_end
meas tran vg_v avg v(xdut.vg) from=$&window_start to=$&t_end
meas tran vg_early avg v(xdut.vg) from=$&early_start to=$&window_start
meas tran off_max max diff from=$&window_start to=$&t_end
meas tran off_min min diff from=$&window_start to=$&t_end
let iin_ua = abs(isrc_avg) * 1e6
* a ring that never ran was shut down by nothing, so the figure is made to miss the row
if (run_max - run_min) < 0.03
  let iin_ua = 1000
end
let vg_drift_mv = (vg_v - vg_early) * 1e3
let swing_off_mv = (off_max - off_min) * 1e3

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print swing_run_mv vneg_time_us iin_ua vg_v vg_drift_mv swing_off_mv tran_cpu_s
.endc
.end
