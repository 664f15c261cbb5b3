an operating point that has no solution
B1 a 0 V = v(a) + 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
