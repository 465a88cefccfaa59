quadrature placeholder
vdd vdd 0 {vdd}
r1 vdd 0 1k
.control
op
print v(vdd)
.endc
.end
