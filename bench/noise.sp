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

* TEST PORT
iprobe 0 xdut.d13 dc 0 ac 1

.control
* 0 to 2 f0, with f0 near 800 MHz
noise v(xdut.d13) iprobe dec 50 1meg 1.6g
setplot noise2
let noise_rms_na = inoise_total * 1e9
let output_rms_uv = onoise_total * 1e6
print noise_rms_na output_rms_uv
.endc
.end
