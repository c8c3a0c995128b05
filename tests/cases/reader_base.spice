* netlist reader case, hand-written
* the four kit MOSFETs in the card forms that xschem and Magic write, and capacitors of known sums
* von 1.75 fF, vop 0.75 fF, vss 1 fF, sp 0 fF; the 3 fF from von to itself counts on no net
.subckt level_shifter in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
*.PININFO vdd:B vss:B
.param unused=1
XM3 von inp sp vdd sg13_lv_pmos w=4.0u l=0.25u ng=4 m=1
X18 sp inp von vdd sg13_hv_pmos ad=0.19p pd=1.38u
+ as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=44.5445p ps=0.31556m w=1u l=0.25u m=2 pre_layout=0
X7 von clk vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
XM40 rdy clk3b vss vss sg13_hv_nmos w=0.45u l=0.45u ng=3
Cw0 von vop 0.5f
Cw1 vop von 2.5e-16
Cw2 von vss 1e-15
Cw3 von von 3f
C0 sp vss 0
.ends
