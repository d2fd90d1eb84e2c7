retry: footer gate release and ring restart after the logic supply collapses
.include ../spice/ind100n.spice
.include ../spice/ring4.spice
.include ../spice/footer.spice
.include ../spice/rgate.spice
.include ../spice/dickson6.spice
.include ../spice/caux.spice
.include ../spice/negpump.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param edge = 100p
.param tphi = 40n
.param phi_start = 0.8u
.param collapse = 2u

* SOURCE
vsrc src_open 0 pwl(0 0 10n 0 110n {vsrc})
rsrc src_open vin 5

* OSCILLATOR, PUMP AND FOOTER AS THE TOP LEVEL CONNECTS THEM
xl1 vin phia ind100n
xl2 vin phib ind100n
xl3 vin phia ind100n
xl4 vin phib ind100n
xring phia phib phia phib src 0 ring4
xfoot src vg 0 footer
xrg vin vg rgate
xpump vin vg phia phib vaux 0 dickson6
xcaux vaux 0 caux

* START-UP KICK
* 0.79 uA rms over 0 to 1.6 GHz, the ring's own noise at d1 from the noise bench at tt
itr 0 phia trrandom(2 0.31n 0 0.79u 0)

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
vphi phi_in 0 pulse(0 {vdd} {phi_start} {edge} {edge} {tphi/4 - edge} {tphi} 30)
vphib phib_in 0 pulse({vdd} 0 {phi_start + tphi/2} {edge} {edge} {tphi/4 - edge} {tphi} 30)
xdphi phi_in vdd18 0 0 vdd18 vdd18 pump_phi sky130_fd_sc_hd__and2_0
xdphib phib_in 0 vdd18 0 0 vdd18 vdd18 pump_phib sky130_fd_sc_hd__nor3b_1
* sequencer output wires
cphi pump_phi 0 10f
cphib pump_phib 0 10f
xneg pump_phi pump_phib vdd18 0 vg negpump

* RECOVERY MARGIN
* positive once vg is back within 80% of vin
brec margin 0 v = v(vg) - 0.8 * v(vin)

.control
set num_threads=1
let t_collapse = 2u

* RESTART, WITH THE KICK
* The ring starts, is stopped by the pump, and must start again by itself after the collapse.
save v(vg) v(vin) v(phia) v(phib) v(margin)
tran 0.1n 12u 0 2n
rusage totcputime
let diff = v(phia) - v(phib)
meas tran run_max max diff from=0.5u to=0.75u
meas tran run_min min diff from=0.5u to=0.75u
meas tran off_max max diff from=1.7u to=2u
meas tran off_min min diff from=1.7u to=2u
meas tran vg_off find v(vg) at=2u
meas tran t_restart when diff=15m rise=1 td=2u
meas tran end_max max diff from=11.8u to=12u
meas tran end_min min diff from=11.8u to=12u
let swing_run_mv = (run_max - run_min) * 1e3
let swing_off_mv = (off_max - off_min) * 1e3
let restart_us = (t_restart - t_collapse) * 1e6
let swing_restart_mv = (end_max - end_min) * 1e3
print swing_run_mv swing_off_mv vg_off restart_us swing_restart_mv

* RECOVERY, WITHOUT THE KICK
* The ring stays at its operating point here, so vg's slow return through rgate costs few steps. A
* running ring would take about 7 CPU s per microsecond of the 100 us recovery.
alter @itr[pwl] = [ 0 0 1 0 ]
save v(vg) v(vin) v(margin) v(xneg.gate1) v(xneg.gate2) v(xneg.fly)
tran 1n 400u 0 20n
rusage totcputime
meas tran vg_low find v(vg) at=2u
meas tran t_recover when v(margin)=0 rise=1 td=2u
let vg_recover_us = (t_recover - t_collapse) * 1e6
meas tran gate1_min min v(xneg.gate1) from=2u to=400u
meas tran gate2_min min v(xneg.gate2) from=2u to=400u
meas tran gate1_late find v(xneg.gate1) at=10u
meas tran gate2_late find v(xneg.gate2) at=10u
print vg_low vg_recover_us gate1_min gate2_min gate1_late gate2_late
.endc
.end
