* noise: equivalent noise current at d1 of the ring at its operating point, for the start-up benches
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

* POLY BODY NOISE
* The kit's poly body is a voltage-dependent resistor, which .noise treats as silent. A plain
* 14.3 kOhm resistor (the body at w = 0.35 um, l = 2 um) shorted by its own 0 V source, and a
* unity current-controlled source across the body, put its thermal noise back without loading it.
rn1 nn1 0 14.3k
vn1 nn1 0 0
fn1 xdut.xring.g1 xdut.xring.vb vn1 1
rn2 nn2 0 14.3k
vn2 nn2 0 0
fn2 xdut.xring.g2 xdut.xring.vb vn2 1
rn3 nn3 0 14.3k
vn3 nn3 0 0
fn3 xdut.xring.g3 xdut.xring.vb vn3 1
rn4 nn4 0 14.3k
vn4 nn4 0 0
fn4 xdut.xring.g4 xdut.xring.vb vn4 1
rn5 nn5 0 14.3k
vn5 nn5 0 0
fn5 xdut.d13 xdut.xring.vb vn5 1
rn6 nn6 0 14.3k
vn6 nn6 0 0
fn6 xdut.d24 xdut.xring.vb vn6 1
rn7 nn7 0 14.3k
vn7 nn7 0 0
fn7 xdut.d13 xdut.xring.vb vn7 1
rn8 nn8 0 14.3k
vn8 nn8 0 0
fn8 xdut.d24 xdut.xring.vb vn8 1

* TEST PORT
iprobe 0 xdut.d13 dc 0 ac 1

.control
op
let bias_mv = (v(xdut.xring.vb) - v(xdut.src)) * 1000
print bias_mv

* 0 to 2 f0, with f0 near 630 MHz (startup bench)
noise v(xdut.d13) iprobe dec 50 1meg 1.26g
setplot noise2
let noise_rms_na = inoise_total * 1e9
let output_rms_uv = onoise_total * 1e6
print noise_rms_na output_rms_uv
.endc
.end
