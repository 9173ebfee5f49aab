* one rppd, in the form signoff extract writes
.subckt resistor A Z
X0 Z A untied_substrate rppd l=2.4u w=1u b=0
Cw0 A Z 1.127e-17
Cw1 A net_0_0 3.389e-17
Rfloat0 net_0_0 0 1e15
Rsubstrate untied_substrate 0 1m
.ends resistor
