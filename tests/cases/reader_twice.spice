* netlist reader case, hand-written: two subcircuits named comparator
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u l=0.25u ng=2
.ends
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=1u l=0.25u ng=1
.ends
