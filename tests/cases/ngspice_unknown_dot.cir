* lvf ngspice case: a dot command ngspice does not know
V1 a 0 1
R1 a 0 1k
.frobnicate 3
.control
op
.endc
.end
