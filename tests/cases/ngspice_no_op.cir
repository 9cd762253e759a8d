* lvf ngspice case: an ideal inverter fed back on itself has no DC operating point
B1 b 0 V = v(a) < 0.5 ? 1 : 0
R1 b a 1k
C1 a 0 1p
.control
tran 1p 2n
.endc
.end
