footer_drop: footer drop with the ring's whole current and the gate at its start-up level

* ring current at ff_hot from 120 mV, where the ring draws most (bench osc at ff_hot: 3.575 mV
* across the 5 ohm source, nearly all of it through the ring)
.param iring = 0.715m
.param rfeed = 1k

* SOURCE
vsrc src_open 0 {vsrc}
rsrc src_open vin 5

* GATE
* vg sits at 0.8 vin after a source step. The divider is far stiffer than rgate, so the kick
* through the gate-drain capacitance when the feed steps has died out before the drop is read.
rtop vin vg 25k
rbottom vg 0 100k

* RING CURRENT
* The feed is 10 mV higher than iring x rfeed, so at least iring flows while the drop meets its
* 10 mV budget. 1 kOhm holds the current within 1% over that range.
vfeed feed 0 pwl(0 0 100n 0 110n {iring * rfeed + 10m})
rfeed feed src {rfeed}

xfoot src vg 0 footer

.control
tran 1n 1u
meas tran src_avg avg v(src) from=0.6u to=1u
meas tran vg_avg avg v(vg) from=0.6u to=1u
meas tran feed_avg avg i(vfeed) from=0.6u to=1u
let drop_mv = src_avg * 1e3
let vg_mv = vg_avg * 1e3
let current_ma = abs(feed_avg) * 1e3
print drop_mv vg_mv current_ma
.endc
.end
