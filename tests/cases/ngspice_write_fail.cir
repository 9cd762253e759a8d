* lvf ngspice case: the raw file written into a folder that does not exist (ngspice exits 0)
V1 a 0 1
R1 a 0 1k
.control
op
write /nonexistent/lvf/bench.raw
echo RESULT va $&v(a)
.endc
.end
