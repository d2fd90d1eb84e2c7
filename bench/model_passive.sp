* model_passive: footer gate resistor and coupling capacitor, and the auxiliary reservoir
.include ../spice/rgate.spice
.include ../spice/caux.spice

* GATE RESISTOR
* vg held at ground, so the resistor sees the source across it
vin vin 0 {vsrc}
vg gate 0 dc 0 ac 1
xrg vin gate rgate

* RESERVOIR
va aux 0 dc 0 ac 1
xcaux aux 0 caux

.control
op
let rgate_mohm = v(vin) / i(vg) * 1e-6
print rgate_mohm
ac lin 1 1meg 1meg
let rgate_pf = imag(-i(vg)) / (2 * pi * 1e6) * 1e12
let caux_pf = imag(-i(va)) / (2 * pi * 1e6) * 1e12
print rgate_pf caux_pf
.endc
.end
