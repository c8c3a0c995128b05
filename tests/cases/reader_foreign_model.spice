* netlist reader case, hand-written: a kit resistor among the MOSFETs
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u l=0.25u ng=2
XR1 von vss vss rppd w=0.5u l=2u
.ends
