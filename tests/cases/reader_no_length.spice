* netlist reader case, hand-written: a MOSFET without l
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u
+ ng=2
.ends
