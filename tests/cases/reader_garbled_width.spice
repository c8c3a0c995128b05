* netlist reader case, hand-written: a width that is not a number
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=abc l=0.25u ng=2
.ends
