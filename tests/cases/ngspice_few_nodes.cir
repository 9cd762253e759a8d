* lvf ngspice case: a voltage-controlled source with one of its four nodes
V1 a 0 1
R1 a 0 1k
E1 b 0 a
R2 b 0 1k
.control
op
.endc
.end
