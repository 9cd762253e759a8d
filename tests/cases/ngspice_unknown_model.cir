* lvf ngspice case: a MOSFET line naming a model nothing defines
V1 d 0 1.2
M1 d d 0 0 nosuchmodel W=1u L=1u
.control
op
.endc
.end
