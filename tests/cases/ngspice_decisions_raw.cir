* lvf ngspice case: ideal stand-ins for the decisions bench's vectors, written as that bench writes
* them (binary raw, the same vector list); inp - inn alternates +-10 mV each 5 ns period
Vdd vdd 0 1.2
Rdd vdd 0 10k
Vclk clk 0 pulse(0 1.2 2.5n 50p 50p 2.45n 5n)
Vclkb clkb 0 pulse(1.2 0 2.5n 50p 50p 2.45n 5n)
Vinp inp 0 pwl(0 0.61 5n 0.61 5.05n 0.59 10n 0.59 10.05n 0.61 15n 0.61 15.05n 0.59 20n 0.59)
Vinn inn 0 0.6
Bp outp 0 V = (v(clk) > 0.6 && v(inp) > v(inn)) ? 1.2 : 0
Bn outn 0 V = (v(clk) > 0.6 && v(inp) < v(inn)) ? 1.2 : 0
.control
set filetype=binary
tran 10p 20n 0 10p
write decisions.raw v(clk) v(clkb) v(inp) v(inn) v(outp) v(outn) i(vdd)
echo RESULT written 1
.endc
.end
