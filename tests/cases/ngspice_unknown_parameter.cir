* lvf ngspice case: a device line with a parameter its model does not have
V1 a 0 1
R1 a 0 1k foo=3
.control
op
.endc
.end
