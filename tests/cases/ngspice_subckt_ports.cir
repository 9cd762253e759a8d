* lvf ngspice case: a subcircuit called with two of its three ports
.subckt three a b c
R1 a b 1k
R2 b c 1k
.ends
V1 a 0 1
X1 a 0 three
.control
op
.endc
.end
