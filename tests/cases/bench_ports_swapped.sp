* comparator with outp and outn swapped on its instance
.include ../../build/netlist/comparator.spice
Vdd vdd 0 1.2
Xdut vdd vss clk inp inn vrefp vrefn outn outp rdy comparator
.end
