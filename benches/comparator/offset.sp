comparator offset: flip point after a large positive and after a large negative decision

* each step: 1 ns of reset, the large decision, a reset half period, then the decision under test
.param tper={1/fclk} treset=1n vcm=0.3 large=0.3
.param tswitch={treset+0.75*tper} tend={treset+1.5*tper}
.csparam half={vdd/2} large={large} tend={tend}

* supplies and references
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 {vdd}

* clock through the bench's own inverter
Vclock clock 0 pulse(0 {vdd} {treset} 50p 50p {tper/2-50p} {tper})
Xclockp clk clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclockn clk clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inp - inn follows vhistory, then moves to vtest over 50 ps in the middle of the reset half period
Vhistory history 0 {large}
Vtest test 0 0
Binp inp 0 v = vcm + 0.5*(v(history) + (v(test) - v(history))*min(1, max(0, (time - tswitch)/50p)))
Binn inn 0 v = vcm - 0.5*(v(history) + (v(test) - v(history))*min(1, max(0, (time - tswitch)/50p)))

xdut vdd vss clk inp inn vrefp vrefn outp outn rdy comparator
Cloadp outp vss {cload}
Cloadn outn vss {cload}

.control
* one thread a run, because the cores are shared among runs
set num_threads=1

* the brackets are kept in the const plot, so they outlive each run's plot
setplot const
let flip = vector(2)
let history = vector(2)
let history[0] = large
let history[1] = -large
let search = 0

while search lt 2
  let low = -large
  let high = large
  let moved_low = 0
  let moved_high = 0
  let step = 0
  alter vhistory dc = history[search]

  * bisection of inp - inn in 14 steps
  while step lt 14
    let middle = (low + high)/2
    alter vtest dc = middle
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
  let flip[search] = (low + high)/2
  if moved_low eq 0
    let flip[search] = -large
  end
  if moved_high eq 0
    let flip[search] = large
  end
  let search = search + 1
end

let flip_positive_mv = 1000*flip[0]
let flip_negative_mv = 1000*flip[1]
let offset_mv = 500*(flip[0] + flip[1])
if abs(flip[0]) ge large
  let offset_mv = 1000*flip[0]
end
if abs(flip[1]) ge large
  let offset_mv = 1000*flip[1]
end
let hysteresis_mv = 1000*abs(flip[0] - flip[1])
print flip_positive_mv flip_negative_mv offset_mv hysteresis_mv
quit
.endc

.end
