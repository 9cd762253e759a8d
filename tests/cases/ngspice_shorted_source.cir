* lvf ngspice case: a voltage source with both terminals on one node
V1 a a 1
R1 a 0 1k
.control
op
.endc
.end
