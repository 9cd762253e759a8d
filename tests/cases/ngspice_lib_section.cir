* lvf ngspice case: the kit's model library asked for a corner it does not have
.lib @MODEL_LIB@ qq
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
