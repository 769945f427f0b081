rc step beside a source that contradicts itself after 1 ns, so tran stops there
vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out 1k
c1 out 0 1p
b1 b 0 v = time > 1n ? (v(b) > 0.5 ? 0 : 1) : 0
r2 b 0 1k
.end
