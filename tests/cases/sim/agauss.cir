a resistor drawn from a Gaussian, to test the seed
.param spread = agauss(0, 1, 1)
R1 a 0 {1000 + spread}
V1 a 0 1
.control
op
let r_ohm = -1 / i(v1)
print r_ohm
.endc
.end
