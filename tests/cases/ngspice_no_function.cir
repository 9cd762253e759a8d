* lvf ngspice case: a behavioural source calling a function ngspice does not have
V1 a 0 1
B1 b 0 V = nosuchfunc(v(a))
R1 b 0 1k
.control
op
.endc
.end
