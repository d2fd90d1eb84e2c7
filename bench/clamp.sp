* clamp: rail clamp current with the converter holding the auxiliary rail
.include ../spice/aclamp.spice

* CONVERTER
* 1.0 V behind the converter's 1 kOhm output resistance
vconv conv 0 1.0
rconv conv vaux 1k
cwire vaux 0 50f
xdut vaux 0 aclamp

.control
* The sense node carries picoamperes at ss, 0 C and takes milliseconds to settle from a ramp, so the
* run starts from the operating point and the transient only confirms that it holds.
op
let g_op_v = v(xdut.g)
print g_op_v
tran 10n 10u
meas tran i_hold avg i(vconv) from=5u to=10u
meas tran g_v avg v(xdut.g) from=5u to=10u
let clamp_na = -i_hold * 1e9
print clamp_na g_v
.endc
.end
