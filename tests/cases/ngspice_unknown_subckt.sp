* unknown subcircuit: the instance names a cell that no file defines
v1 a 0 1
x1 a 0 missing_cell
.control
op
print v(a)
.endc
.end
