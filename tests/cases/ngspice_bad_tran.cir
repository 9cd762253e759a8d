* lvf ngspice case: a transient without its stop time (the analysis is aborted)
V1 a 0 1
R1 a 0 1k
.control
tran 1n
.endc
.end
