* startup: small-signal admittance of the analog core between the antiphase drains
.include ../spice/wickstart.spice

* SOURCE AND CORE, LOGIC SUPPLY ABSENT
vsrc src_open 0 {vsrc}
rsrc src_open vin 5
vdd vdd18 0 0
vphi phi 0 0
vphib phib 0 0
cen en 0 20f
cpg pg18 0 5f
xdut vin 0 vaux en vdd18 pg18 phi phib wickstart_core

* TEST PORT
* a differential current leaves the operating point alone; v(d13, d24) is then the impedance
idrive xdut.d24 xdut.d13 dc 0 ac 1

.control
op
* the poly resistors can give a false operating point, so the bias is printed and checked
let bias_mv = (v(xdut.xring.vb) - v(xdut.src)) * 1000
let drain_mv = v(xdut.d13) * 1000
print bias_mv drain_mv
if bias_mv < 0 or bias_mv > drain_mv
  echo operating point out of range
  quit 1
end

ac lin 801 200meg 1.4g
let y = 1 / (v(xdut.d13) - v(xdut.d24))
let y_imag = imag(y)
let y_real = real(y)

* RESONANCE
* the imaginary part rises through zero at the tank resonance
meas ac f0 when y_imag=0 rise=1
meas ac g0 find y_real at=f0
let f0_mhz = f0 / 1e6
let g_start_ms = g0 * 1000
print f0_mhz g_start_ms
.endc
.end
