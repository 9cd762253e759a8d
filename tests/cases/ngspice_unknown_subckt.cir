* lvf ngspice case: a call of a subcircuit nothing defines
V1 a 0 1
X1 a 0 nosuchcell
.control
op
.endc
.end
