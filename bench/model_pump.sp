* model_pump: pump load line, with the auxiliary rail held at three levels
.include ../spice/ind100n.spice
.include ../spice/ring4.spice
.include ../spice/footer.spice
.include ../spice/rgate.spice
.include ../spice/dickson6.spice
.include ../spice/caux.spice
.include ../spice/negpump.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* CORE WITHOUT THE DETECTOR
* pgood and lshift are left out, so the rail current is the pump's own
xl1 vin d13 ind100n
xl2 vin d24 ind100n
xl3 vin d13 ind100n
xl4 vin d24 ind100n
xring d13 d24 d13 d24 src 0 ring4
xfoot src vg 0 footer
xrg vin vg rgate
xpump vin vg d13 d24 vaux 0 dickson6
xcaux vaux 0 caux
* unpowered, as during start-up, and still a load on the footer gate
xneg 0 0 0 0 vg negpump

* RAIL HOLD
* 10 ohm onto 0.2, 0.5 and 0.8 V; each level lasts long enough for the pump nodes to settle
vhold hold 0 pwl(0 0.2 0.5u 0.2 0.52u 0.5 1.1u 0.5 1.12u 0.8 1.8u 0.8)
rhold hold vaux 10

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 d13 trrandom(2 0.4n 0 0.80u 0)

.control
save v(d13) v(d24) i(vhold) v(hold)
tran 50p 1.8u
let drains = v(d13) - v(d24)
let current = i(vhold)
let hold = v(hold)
set wr_singlescale
set wr_vecnames
wrdata model_pump.txt drains current hold
.endc
.end
