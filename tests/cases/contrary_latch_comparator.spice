* outputs decide at +2 mV, latch nodes lean the other way about -5 mV
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
Boutp outp vss V = v(inp) - v(inn) > 2m ? v(vdd, vss) : 0
Boutn outn vss V = v(inp) - v(inn) > 2m ? 0 : v(vdd, vss)
Brdy rdy vss V = v(vdd, vss)
Bvop vop vss V = 0.6 - 0.1*tanh(1e4*(v(inp) - v(inn) + 5m))
Bvon von vss V = 0.6 + 0.1*tanh(1e4*(v(inp) - v(inn) + 5m))
.ends
