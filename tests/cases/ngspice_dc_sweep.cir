* lvf ngspice case: a DC sweep of an ideal inverter fed back on itself
V1 c 0 0
B1 b 0 V = v(a) < 0.5 ? 1 : 0
R1 b a 1k
R2 c a 1meg
.control
dc V1 0 1 0.5
.endc
.end
