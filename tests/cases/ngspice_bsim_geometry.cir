* lvf ngspice case: a BSIM4 device whose effective channel length is negative (LINT > L / 2)
.model nm nmos level=54 version=4.5 lint=2u
V1 d 0 1.2
M1 d d 0 0 nm W=1u L=1u
.control
op
.endc
.end
