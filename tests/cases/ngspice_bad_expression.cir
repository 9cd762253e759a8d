* lvf ngspice case: an expression with an operator and no operand
V1 a 0 1
R1 a 0 {1k*}
.control
op
.endc
.end
