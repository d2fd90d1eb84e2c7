Hand-over sequencer as kit transistors at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/handover_seq.spice

.param vdd = 1.8
.param period = 20n
.param edge = 100p
.param release = 100n

* SUPPLY
vvdd vdd18 0 {vdd}

* CLOCK, RESET AND POWER-GOOD
* The first rising clock edge after the reset release is at 105 ns.
vclk clk_source 0 pulse(0 {vdd} 5n {edge} {edge} {period / 2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50
vpg pg_source 0 dc {vdd}
rpg pg_source pg 50

xseq clk rst_n pg phi phib done vdd18 0 handover_seq

* NEXT STAGE
* An inv_2 stands in for the input of each of the pump's own drivers.
xphi_load phi 0 0 vdd18 vdd18 phi_load sky130_fd_sc_hd__inv_2
xphib_load phib 0 0 vdd18 vdd18 phib_load sky130_fd_sc_hd__inv_2

* wire and pin load estimates
cphi_wire phi 0 10f
cphib_wire phib 0 10f
cdone_pin done 0 50f

.control
set num_threads=1
save v(phi) v(phib) v(done)

* RUN WITH PG HIGH
tran 1n 1.3u
rusage trantime
let low_both = (v(phi) + v(phib) - abs(v(phi) - v(phib))) / 2
meas tran t_done when v(done)=0.9 rise=1
meas tran phi_first when v(phi)=0.9 rise=1
meas tran phi_period trig v(phi) val=0.9 rise=2 targ v(phi) val=0.9 rise=3
meas tran gap_phib_phi trig v(phib) val=0.18 fall=3 targ v(phi) val=0.18 rise=3
meas tran gap_phi_phib trig v(phi) val=0.18 fall=3 targ v(phib) val=0.18 rise=4
meas tran overlap_max max low_both from=900n to=1.3u
meas tran phi_last when v(phi)=0.9 rise=last
meas tran phib_last when v(phib)=0.9 rise=last
let any_high = v(phi) + v(phib) + v(done)
meas tran reset_max max any_high from=1n to=100n
let t_done_ns = t_done * 1e9
let phi_first_ns = phi_first * 1e9
let phi_period_ns = phi_period * 1e9
let gap_min_ns = 1e9 * (gap_phib_phi + gap_phi_phib - abs(gap_phib_phi - gap_phi_phib)) / 2
let overlap_mv = overlap_max * 1e3
let phi_idle_ns = (1.3u - phi_last) * 1e9
let phib_idle_ns = (1.3u - phib_last) * 1e9
let reset_outputs_mv = reset_max * 1e3
print reset_outputs_mv t_done_ns phi_first_ns phi_period_ns gap_min_ns overlap_mv phi_idle_ns phib_idle_ns

* RUN WITH PG LOW
alter vpg dc=0
tran 1n 1.3u
rusage trantime
meas tran idle_done_max max v(done) from=10n to=1.3u
meas tran idle_phi_max max v(phi) from=10n to=1.3u
meas tran idle_phib_max max v(phib) from=10n to=1.3u
let idle_done_mv = idle_done_max * 1e3
let idle_phi_mv = idle_phi_max * 1e3
let idle_phib_mv = idle_phib_max * 1e3
print idle_done_mv idle_phi_mv idle_phib_mv
quit
.endc

.end
