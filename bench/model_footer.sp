* model_footer: ring shut-off as the footer gate is lowered from the bench
.include ../spice/ind100n.spice
.include ../spice/ring4.spice
.include ../spice/footer.spice
.include ../spice/dickson6.spice
.include ../spice/caux.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* RING, FOOTER AND PUMP
xl1 vin d13 ind100n
xl2 vin d24 ind100n
xl3 vin d13 ind100n
xl4 vin d24 ind100n
xring d13 d24 d13 d24 src 0 ring4
xfoot src vg 0 footer
xpump vin vg d13 d24 vaux 0 dickson6
xcaux vaux 0 caux

* GATE DRIVE
* 1 kOhm from the bench: 0.8 vin while the ring starts, then down at 0.5 V/us, slow against the
* few nanoseconds the tank takes to ring down
vgate gate_drive 0 pwl(0 0 10n {0.8 * vsrc} 0.2u {0.8 * vsrc} 1.2u {0.8 * vsrc - 0.5})
rgate gate_drive vg 1k

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 d13 trrandom(2 0.4n 0 0.80u 0)

.control
save v(d13) v(d24) v(vg)
tran 50p 1.2u
let drains = v(d13) - v(d24)
let vg = v(vg)
set wr_singlescale
set wr_vecnames
wrdata model_footer.txt drains vg
.endc
.end
