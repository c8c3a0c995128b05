* netlist reader case, hand-written: a MOSFET without w
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos l=0.25u ng=2
.ends
