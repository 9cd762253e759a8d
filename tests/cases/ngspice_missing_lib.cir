* lvf ngspice case: a .lib of a model library that does not exist
.lib /nonexistent/lvf/models.lib tt
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
