comparator flip point: bisection of the input, then the held output on both sides of the flip

.param tper={1/fclk} treset=1n vcm=0.3
.csparam vcm={vcm} half={vdd/2} eval_start={treset} eval_end={treset+tper/2}

* supplies and references
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 {vdd}

* one evaluation after 1 ns of reset, clocked through the bench's own inverter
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

* the bracket is kept in the const plot, so it outlives each run's plot
setplot const
let low = -0.3
let high = 0.3
let step = 0

* bisection of inp - inn
* alter takes the bracket as an expression, because $& substitution keeps only six digits
while step lt 24
  let middle = (low + high)/2
  alter vinp dc = vcm + middle/2
  alter vinn dc = vcm - middle/2
  tran 5p $&eval_end
  let last = length(time) - 1
  let outp_fell = v(outp)[last] lt half
  let outn_fell = v(outn)[last] lt half
  let above = v(xdut.vop)[last] gt v(xdut.von)[last]
  if outp_fell ne outn_fell
    let above = outn_fell
  end
  if above
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
  let step = step + 1
end

let flip_mv = 500*(low + high)
print flip_mv

* full evaluation at each end of the final bracket
foreach side low high
  alter vinp dc = vcm + $side/2
  alter vinn dc = vcm - $side/2
  tran 5p $&eval_end
  let higher = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  let higher_pct = 50*higher/half
  meas tran held_output_pct min higher_pct from=$&eval_start to=$&eval_end
  setplot const
  destroy all
end
quit
.endc

.end
