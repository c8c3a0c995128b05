comparator flip point by single evaluations from the reset operating point

* span (V) and steps are set by tests/flips.py
.param tper={1/fclk} treset=1n vcm=0.3
.csparam half={vdd/2} span={span} steps={steps}

* supplies and references
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 {vdd}

* clock through the bench's own inverter
Vclock clock 0 pulse(0 {vdd} {treset} 50p 50p {tper/2-50p} {tper})
Xclockp clk clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xclockn clk clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* inp - inn follows vtest, which alter sets for each evaluation
Vtest test 0 0
Binp inp 0 v = vcm + 0.5*v(test)
Binn inn 0 v = vcm - 0.5*v(test)

xdut vdd vss clk inp inn vrefp vrefn outp outn rdy comparator
Cloadp outp vss {cload}
Cloadn outn vss {cload}

.control
set num_threads=1

* the brackets live in the const plot, so they outlive each run's plot
setplot const
let low = -span
let high = span
let moved_low = 0
let moved_high = 0
let step = 0

while step lt steps
  let middle = (low + high)/2
  alter vtest dc = middle
  tran 20p 6n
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
let flip_mv = 500*(low + high)
if moved_low eq 0
  let flip_mv = -1000*span
end
if moved_high eq 0
  let flip_mv = 1000*span
end
print flip_mv
quit
.endc

.end
