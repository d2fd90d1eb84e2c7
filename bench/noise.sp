* noise: equivalent noise current at d1 of the running ring, for the start-up kick
.include ../spice/wickstart.spice

* SOURCE AND MACRO
vsrc src_open 0 {vsrc}
rsrc src_open vin 5
vdd vdd18 0 0
vclk clk 0 0
vrst rst_n 0 0
xdut vin 0 vaux en vdd18 clk rst_n done wickstart

* TEST PORT
iprobe 0 xdut.d13 dc 0 ac 1

.control
noise v(xdut.d13) iprobe dec 50 1meg 2g
setplot noise2
print inoise_total onoise_total
setplot noise1
let f = frequency
let z = abs(v(onoise_spectrum))/abs(v(inoise_spectrum))
.endc
.end
