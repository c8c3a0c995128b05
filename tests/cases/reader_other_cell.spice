* netlist reader case, hand-written: no subcircuit comparator
.subckt level_shifter in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
