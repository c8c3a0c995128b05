* wiring bench case with known capacitors, hand-written
* von 1.2 fF, vop 1.194 fF (0.5 fF between them), clk 0.5 fF, clk2 0.3 fF, clk3 0.2 fF, 2.884 fF in all
* von against vop: 10 aF more to clk, 4 aF less to sp than vop to sn, equal to outp and outn
.subckt comparator vdd vss clk inp inn vrefp vrefn outp outn rdy
XM1 von vop vss vss sg13_lv_nmos w=1u l=0.25u ng=1
XM2 vop von vss vss sg13_lv_nmos w=1u l=0.25u ng=1
XM7 von clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8 vop clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11 vl clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 sp clk3 xp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM10 sn clk3 xn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
C1 von vop 0.5f
C2 von vss 0.6f
C3 vop vss 6e-16
C4 von clk 30a
C5 vop clk 0.02fF
C6 von sp 46a
C7 vop sn 0.05f
C8 von outp 24a
C9 vop
+ outn 24e-18
C10 clk vdd 0.45f
C11 clk2 vss 0.3f
C12 clk3 vdd 0.2f
C13 inp inn 0.04f
.ends
