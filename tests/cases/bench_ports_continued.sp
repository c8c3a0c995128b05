* comparator instance split over continuation lines
.include ../../build/netlist/comparator.spice
Vdd vdd 0 1.2
xdut vdd vss clk inp inn
+ vrefp vrefn outp outn
+ rdy comparator
Xload outp 0 load_cap
.end
