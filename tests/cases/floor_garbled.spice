* extracted netlist of M14 drawn alone with one capacitor value that cannot be read, hand-written
.subckt floor_M14 xp clk vrefp vdd
X0 xp clk vrefp vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X1 vrefp clk xp vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
Cw0 clk vdd 2.9694e-16
Cw1 clk vrefp 3.8x37e-17
Cw2 vrefp xp 3.4786e-16
.ends floor_M14
