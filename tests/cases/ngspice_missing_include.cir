* lvf ngspice case: an .include of a file that does not exist
.include /nonexistent/lvf/cell.spice
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
