* a deck written for tests/test_settled.py
.include cell.sp
.include level.sp
VDD vdd 0 {vdd}
X1 vdd a cell
.control
op
print v(a)
.endc
.end
