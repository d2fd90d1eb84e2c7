* model_ring: ring start-up, frequency, footer gate coupling and shut-down by the negative pump
.include ../spice/wickstart.spice

* SOURCE
vsrc src_open 0 pwl(0 0 10n {vsrc})
rsrc src_open vin 5

* CHIP SIDE
* vdd18 ramps once the ring runs, and the pump clocks start at 1 us with the sequencer's
* timing at 50 MHz: each phase high for one clock in four, phib half a period after phi
vlogic logic 0 pwl(0 0 0.3u 0 0.8u {vdd})
rlogic logic vdd18 1
vphi phi_drive 0 pulse(0 {vdd} 1u 100p 100p 9.9n 40n)
vphib phib_drive 0 pulse(0 {vdd} 1.02u 100p 100p 9.9n 40n)
rphi phi_drive phi 200
rphib phib_drive phib 200
* clock wiring
cphi phi 0 10f
cphib phib 0 10f
* converter enable input and the synchroniser flop on pg18
cen en 0 20f
cpg pg18 0 5f
xdut vin 0 vaux en vdd18 pg18 phi phib wickstart_core

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
itr 0 xdut.d13 trrandom(2 0.4n 0 0.80u 0)

.control
save v(xdut.d13) v(xdut.d24) v(vin) v(xdut.vg) v(phib)
tran 50p 2u
let drains = v(xdut.d13) - v(xdut.d24)
let vin = v(vin)
let vg = v(xdut.vg)
let phib = v(phib)
set wr_singlescale
set wr_vecnames
wrdata model_ring.txt drains vin vg phib
.endc
.end
