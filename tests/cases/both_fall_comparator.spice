* both outputs fall on every evaluation, latch nodes lean to the positive side above -3 mV
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
Boutp outp vss V = 0
Boutn outn vss V = 0
Brdy rdy vss V = v(vdd, vss)
Bvop vop vss V = 0.6 + 0.1*tanh(1e4*(v(inp) - v(inn) + 3m))
Bvon von vss V = 0.6 - 0.1*tanh(1e4*(v(inp) - v(inn) + 3m))
.ends
