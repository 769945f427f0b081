rc step
vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out 1k
c1 out 0 1p
.end
