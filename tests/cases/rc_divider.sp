* rc low-pass driven by a 1 ns ramp, time constant 1 ns
r1 in out 1k
c1 out 0 1p
vin in 0 pwl(0 0 1n 1)
.end
