* lvf ngspice case: a resistor without its value; ngspice ignores the line and exits 0
V1 a 0 1
R1 a 0
R2 a 0 1k
.control
op
echo RESULT va $&v(a)
.endc
.end
