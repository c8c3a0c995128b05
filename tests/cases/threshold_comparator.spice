* outputs decide at the input threshold + gain*(vdd - its nominal), both set by parameters, and the latch nodes lean the same way
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
Boutp outp vss V = v(inp) - v(inn) > {threshold} + {gain}*(v(vdd, vss) - {vdd}) ? v(vdd, vss) : 0
Boutn outn vss V = v(inp) - v(inn) > {threshold} + {gain}*(v(vdd, vss) - {vdd}) ? 0 : v(vdd, vss)
Brdy rdy vss V = v(vdd, vss)
Bvop vop vss V = 0.6 + 0.1*tanh(1e4*(v(inp) - v(inn) - {threshold} - {gain}*(v(vdd, vss) - {vdd})))
Bvon von vss V = 0.6 - 0.1*tanh(1e4*(v(inp) - v(inn) - {threshold} - {gain}*(v(vdd, vss) - {vdd})))
.ends
