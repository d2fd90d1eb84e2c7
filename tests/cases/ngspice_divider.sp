* divider: 1 V across 1 kOhm over 3 kOhm
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let out_v = v(b)
print out_v
.endc
.end
