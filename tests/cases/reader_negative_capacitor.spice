* netlist reader case, hand-written: a capacitor just below zero
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u l=0.25u ng=2
Cw0 von vss 0
Cw1 vop vss -1a
.ends
