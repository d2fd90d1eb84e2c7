* ind100n: lumped stage inductor, outside the drawn core
.subckt ind100n a b
* Q = 8 at 500 MHz taken as a series loss, which also sets the DC drop
l1 a mid 100n
r1 mid b 39.3
.ends ind100n
