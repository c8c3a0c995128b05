* outputs never fall, latch nodes lean to the positive side above +2 mV
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
Boutp outp vss V = v(vdd, vss)
Boutn outn vss V = v(vdd, vss)
Brdy rdy vss V = 0
Bvop vop vss V = 0.6 + 0.1*tanh(1e4*(v(inp) - v(inn) - 2m))
Bvon von vss V = 0.6 - 0.1*tanh(1e4*(v(inp) - v(inn) - 2m))
.ends
