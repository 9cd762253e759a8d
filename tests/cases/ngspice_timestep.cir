* lvf ngspice case: an ideal inverter with RC feedback chatters at its threshold (timestep too small)
B1 b 0 V = v(a) < 0.5 ? 1 : 0
R1 b a 1k
C1 a 0 1p
.ic v(a)=0
.control
tran 1p 20n uic
.endc
.end
