comparator ripple: flip point under a 50 mV sine on vdd at the clock rate, at four phases of the evaluating edge

* each step is one evaluation after 1 ns of reset
.param tper={1/fclk} treset=1n vcm=0.3 bracket=0.3 amplitude=50m window=5m
.param tedge={treset+25p} tend={treset+tper/2} radian={3.14159265358979/180}
.csparam half={vdd/2} vcm={vcm} bracket={bracket} amplitude={amplitude} window={window} tend={tend}

* the sine's phase at the clock edge is vphase degrees; the references follow it when vfollow is 1
Vamplitude amplitude 0 0
Vphase phase 0 0
Vfollow follow 0 0
Bripple ripple 0 v = v(amplitude)*sin(2*3.14159265358979*fclk*(time - tedge) + radian*v(phase))
Bsupply vdd 0 v = {vdd} + v(ripple)
Brefp vrefp 0 v = {vdd} + v(follow)*v(ripple)
Brefn vrefn 0 v = {vdd} + v(follow)*v(ripple)
Vground vss 0 0

* clock through the bench's own inverter, on the rippling supply
Vclock clock 0 pulse(0 {vdd} {treset} 50p 50p {tper/2-50p} {tper})
Xclockp clk clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclockn clk clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inputs at 0.3 V common mode, moved between runs
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}

xdut vdd vss clk inp inn vrefp vrefn outp outn rdy comparator
Cloadp outp vss {cload}
Cloadn outn vss {cload}

.control
* one thread a run, because the cores are shared among runs
set num_threads=1

* the brackets are kept in the const plot, so they outlive each run's plot
setplot const
* cases 0 to 3 with the references on the rippling supply, 4 to 7 with them clean
compose phase_of values 0 90 180 270 0 90 180 270
compose follow_of values 1 1 1 1 0 0 0 0
let centre = 0
let case = -1

* case -1 is the run's own flip point, over +-300 mV in 14 steps without ripple
while case lt 8
  if case lt 0
    let low = -bracket
    let high = bracket
    let steps = 14
  else
    alter vamplitude dc = amplitude
    alter vphase dc = phase_of[case]
    alter vfollow dc = follow_of[case]
    let low = centre - window
    let high = centre + window
    let steps = 8
  end
  let edge_low = low
  let edge_high = high
  let moved_low = 0
  let moved_high = 0
  let step = 0

  while step lt steps
    let middle = (low + high)/2
    alter vinp dc = vcm + middle/2
    alter vinn dc = vcm - middle/2
    tran 20p $&tend
    let last = length(time) - 1
    let outp_fell = v(outp)[last] lt half
    let outn_fell = v(outn)[last] lt half
    * an undecided evaluation counts for the side its latch nodes lean to
    let above = v(xdut.vop)[last] gt v(xdut.von)[last]
    if outp_fell ne outn_fell
      let above = outn_fell
    end
    if above
      setplot const
      let high = middle
      let moved_high = 1
    else
      setplot const
      let low = middle
      let moved_low = 1
    end
    destroy all
    let step = step + 1
  end

  * a flip point outside the bracket reads as the edge it lies beyond
  let flip = (low + high)/2
  if moved_low eq 0
    let flip = edge_low
  end
  if moved_high eq 0
    let flip = edge_high
  end

  if case lt 0
    let centre = flip
    let flip_mv = 1000*flip
    print flip_mv
  else
    let ripple_flip_mv = 1000*flip
    let shift_mv = 1000*abs(flip - centre)
    print ripple_flip_mv shift_mv
  end
  let case = case + 1
end
quit
.endc

.end
