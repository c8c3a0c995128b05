* netlist reader case, hand-written: a width given as an expression
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
.param wid=2u
XM1 von vop vss vss sg13_lv_nmos w={wid} l=0.25u ng=2
.ends
