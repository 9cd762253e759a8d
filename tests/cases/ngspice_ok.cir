* lvf ngspice case: a deck that runs (no failure pattern may match its log)
V1 a 0 1
R1 a 0 1k
.control
op
echo RESULT va $&v(a)
.endc
.end
