* lvf ngspice case: a parameter no .param defines
V1 a 0 1
R1 a 0 {rload}
.control
op
.endc
.end
