* noise bench case, hand-written: a comparator subcircuit with capacitors and no MOSFET
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
C1 von vss 1f
C2 vop vss 1f
.ends
