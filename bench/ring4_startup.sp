* ring4_startup: small-signal admittance of the ring alone between its antiphase drains
.include ../spice/ring4.spice

* SOURCE AND STAGE INDUCTORS
* each drain has its own inductor off the core, with Q = 8 at 500 MHz as a series loss
vsrc src_open 0 {vsrc}
rsrc src_open vin 5
l1 vin n1 100n
r1 n1 d13 39.3
l2 vin n2 100n
r2 n2 d24 39.3
l3 vin n3 100n
r3 n3 d13 39.3
l4 vin n4 100n
r4 n4 d24 39.3

* RING, SOURCE GROUNDED
xdut d13 d24 d13 d24 0 0 ring4

* TEST PORT
* a differential current leaves the operating point alone; v(d13, d24) is then the impedance
idrive d24 d13 dc 0 ac 1

.control
op
* the poly resistors can give a false operating point, so the bias is printed and checked
let bias_mv = v(xdut.vb) * 1000
let drain_mv = v(d13) * 1000
print bias_mv drain_mv
if bias_mv < 0 or bias_mv > drain_mv
  echo operating point out of range
  quit 1
end

ac lin 1201 200meg 2g
let y = 1 / (v(d13) - v(d24))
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
