* netlist reader case, hand-written: the comparator instances a subcircuit of its own, so it is not flat
.subckt inverter in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=0.15u l=0.13u
XM2 out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=2u l=0.25u ng=2
XI1 clk clkb vdd vss inverter
.ends
