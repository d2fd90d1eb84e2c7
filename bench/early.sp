* early: chip supply, clock and reset up before the source
.include ../spice/wickstart.spice

* CHIP SIDE FIRST
* vdd18 ramps over 1 us, rst_n is released at 1.2 us, the clock runs throughout; pg18 is judged from
* the release, because a held reset ignores it
vdd vconv 0 pwl(0 0 1u {vdd})
rconv vconv vdd18 1
cdec vdd18 0 100p
vck ck01 0 pulse(0 1 0 100p 100p 9.9n 20n)
bclk clk0 0 v = v(vdd18) * v(ck01)
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 1.2u 0 1.21u {vdd})
rrst rst0 rst_n 1k
crst rst_n 0 10f
cen en 0 20f

* SOURCE AT 3 US
vsrc src_open 0 pwl(0 0 3u 0 3.01u {vsrc})
rsrc src_open vin 5

xdut vin 0 vaux en vdd18 clk rst_n done wickstart

* START-UP NOISE
* 0.80 uA rms over 0 to 1.26 GHz: the ring's own noise current at d1, from bench noise at tt
* It starts with the source step, since before it the ring has no supply and the kick's 0.4 ns steps
* would only slow the run.
itr 0 xdut.xcore.d13 trrandom(2 0.4n 3u 0.80u 0)

.option klu

.control
* Every source is at zero at t = 0, so all nodes start at zero; uic skips an operating point search that
* the poly resistors' voltage terms can throw out of range.
save v(xdut.pg18) v(done) v(xdut.xcore.vg) v(xdut.xcore.d13) v(xdut.xcore.d24)
tran 50p 4.5u 0 1n uic
meas tran pg18_max_v max v(xdut.pg18) from=1.2u to=3u
meas tran done_max_v max v(done) from=0 to=4.5u
meas tran vg_min_v min v(xdut.xcore.vg) from=3.5u to=4.5u
let swing = v(xdut.xcore.d13) - v(xdut.xcore.d24)
* The largest swing after the step, because at ff_hot the rail trips pgood within a microsecond and
* the running sequencer has already shut the ring down by 4.5 us.
meas tran swing_pp pp swing from=3.05u to=4.5u
let swing_mv = swing_pp * 1000

* CPU TIME
* the process's own user and system time, which Linux counts in 10 ms ticks
let cpu_user = `cut -d " " -f 14 /proc/$$/stat`
let cpu_system = `cut -d " " -f 15 /proc/$$/stat`
let tran_cpu_s = (cpu_user + cpu_system) / 100
print pg18_max_v done_max_v vg_min_v swing_mv tran_cpu_s
.endc
.end
