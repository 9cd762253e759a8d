* lvf ngspice case: a .subckt without its .ends
.subckt open a b
R1 a b 1k
V1 a 0 1
X1 a 0 open
.control
op
.endc
.end
