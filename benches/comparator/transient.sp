comparator transient: delay, energy and held output at 10 mV overdrive

* timing
.param tper={1/fclk} treset=100n
.param tfirst={treset} tplus={treset+2*tper} tminus={treset+3*tper}
.param vcm=0.3 overdrive=10m

* supplies and references
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 {vdd}

* clock through the bench's own inverter
Vclock clock 0 pulse(0 {vdd} {treset} 50p 50p {tper/2-50p} {tper})
Xclockp clk clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclockn clk clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inputs at 0.3 V common mode, +10 mV, -10 mV, +10 mV, -10 mV
* each step is placed in the middle of the reset half period
Vinp inp 0 pwl(0 {vcm+overdrive/2}
+ {treset+0.75*tper} {vcm+overdrive/2} {treset+0.75*tper+50p} {vcm-overdrive/2}
+ {treset+1.75*tper} {vcm-overdrive/2} {treset+1.75*tper+50p} {vcm+overdrive/2}
+ {treset+2.75*tper} {vcm+overdrive/2} {treset+2.75*tper+50p} {vcm-overdrive/2})
Vinn inn 0 pwl(0 {vcm-overdrive/2}
+ {treset+0.75*tper} {vcm-overdrive/2} {treset+0.75*tper+50p} {vcm+overdrive/2}
+ {treset+1.75*tper} {vcm+overdrive/2} {treset+1.75*tper+50p} {vcm-overdrive/2}
+ {treset+2.75*tper} {vcm-overdrive/2} {treset+2.75*tper+50p} {vcm+overdrive/2})

xdut vdd vss clk inp inn vrefp vrefn outp outn rdy comparator
Cloadp outp vss {cload}
Cloadn outn vss {cload}

.tran 5p {treset+4*tper}

* energy over one settled period, +10 mV after -10 mV, then -10 mV after +10 mV
.meas tran energy_fj integ par('-1e15*(v(vdd)*i(vsupply)+v(vrefp)*i(vrefp)+v(vrefn)*i(vrefn)+v(clock)*i(vclock))')
+ from={tplus-tper/8} to={tplus+7*tper/8}
.meas tran energy_fj integ par('-1e15*(v(vdd)*i(vsupply)+v(vrefp)*i(vrefp)+v(vrefn)*i(vrefn)+v(clock)*i(vclock))')
+ from={tminus-tper/8} to={tminus+7*tper/8}

* higher output over each measured evaluation
.meas tran held_output_pct min par('100*max(v(outp),v(outn))/vdd') from={tfirst} to={tfirst+tper/2}
.meas tran held_output_pct min par('100*max(v(outp),v(outn))/vdd') from={tplus} to={tplus+tper/2}
.meas tran held_output_pct min par('100*max(v(outp),v(outn))/vdd') from={tminus} to={tminus+tper/2}

* delay windows in ps, opened an eighth of a period ahead of each falling edge
.csparam half={vdd/2}
.csparam first_ps={1e12*(tfirst-tper/8)} plus_ps={1e12*(tplus-tper/8)} minus_ps={1e12*(tminus-tper/8)}

.control
* one thread a run, because the cores are shared among runs
set num_threads=1

run

* the time axis is rescaled to ps, so the delays print in ps
let time_ps = time*1e12
setscale time_ps
meas tran delay_ps trig v(clk) val=$&half fall=1 td=$&first_ps targ v(outn) val=$&half fall=1 td=$&first_ps
meas tran delay_ps trig v(clk) val=$&half fall=1 td=$&plus_ps targ v(outn) val=$&half fall=1 td=$&plus_ps
meas tran delay_ps trig v(clk) val=$&half fall=1 td=$&minus_ps targ v(outp) val=$&half fall=1 td=$&minus_ps

* without quit, batch mode runs the analysis again and prints every figure twice
quit
.endc

.end
