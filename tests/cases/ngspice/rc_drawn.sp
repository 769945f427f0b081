rc step with a drawn resistor
.param rval = agauss(1k, 100, 1)
vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out {rval}
c1 out 0 1p
.end
