* outputs decide at 0 V, and there are no latch nodes to read
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
Boutp outp vss V = v(inp) - v(inn) > 0 ? v(vdd, vss) : 0
Boutn outn vss V = v(inp) - v(inn) > 0 ? 0 : v(vdd, vss)
Brdy rdy vss V = v(vdd, vss)
.ends
