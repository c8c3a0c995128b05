* netlist reader case, hand-written: a multiplier of zero
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u l=0.25u ng=2 m=0
.ends
