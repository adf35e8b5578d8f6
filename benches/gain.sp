* gain.sp
* ----------------------------------------------------------------------------
* gain.sp    integrator to signal gain ratio by two bisections
* ----------------------------------------------------------------------------

* ============================================================================
* Conditions
* ============================================================================

.param vcm       = {vdd/2}
.param treset    = 4n
.param tevaluate = 6.5n
.param tedge     = 80p
.param tmax      = 20p
.param cload     = 5f
.param vstep     = 2m
.param span      = 64m
.param steps     = 15

.csparam vstep = {vstep}
.csparam span  = {span}
.csparam steps = {steps}
.csparam tmax  = {tmax}

* ============================================================================
* Testbench
* ============================================================================

* Each period is a reset phase followed by an evaluation phase, and the
* decision is read just before the clock starts to fall.
* The evaluation phase is the 5 ns of the decision row plus 1.5 ns for the
* slower decisions of inputs near the trip point.
Vsupply vdd  0  {vdd}
Vclock  clk  0  PULSE(0 {vdd} {treset} {tedge} {tedge} {tevaluate-tedge} {treset+tevaluate})
Vsp     vsp  0  {vcm-span/2}
Vsn     vsn  0  {vcm+span/2}
Vip     vip  0  {vcm+vstep/2}
Vin     vin  0  {vcm-vstep/2}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator
Cloadp  outp 0  {cload}
Cloadn  outn 0  {cload}

* ============================================================================
* Two bisections
* ============================================================================

.control
let pulse    = @vclock[pulse]
let period   = pulse[6]
let vcm      = @vip[dc]/2 + @vin[dc]/2
let cancel   = vector(2)
let low      = 0
let high     = 0
let middle   = 0
let decision = 0
let valid    = 1
let cycles   = 2*steps + 5
let tstop    = cycles*period
let tnext    = period - 2*tmax
let vp       = vcm
let vn       = vcm
let index    = 0

* Each decision is read at the first time point past two largest steps
* before the clock starts to fall. ngspice may pass over a stop set for an
* exact time and run on to the end, and a stop on a crossing stays set
* until it is deleted.
* The first decision starts from the operating point and is never judged.
* The warm-up cycle holds the low end with the positive integrator step.
delete all
stop when time > $&tnext
tran $&tmax $&tstop

foreach side 1 -1
  let low  = -span
  let high = span

  * integrator step and low end, outn must win
  if valid > 0
    let vp = vcm + $side*vstep/2
    let vn = vcm - $side*vstep/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    let vp = vcm + low/2
    let vn = vcm - low/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    let tnext = tnext + period
    delete all
    stop when time > $&tnext
    resume
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision > 0
      echo Error: outp wins at the low end of the bisection range
      let valid = 0
    end
  end

  * high end, outp must win
  if valid > 0
    let vp = vcm + high/2
    let vn = vcm - high/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    let tnext = tnext + period
    delete all
    stop when time > $&tnext
    resume
    let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
    if decision < 0
      echo Error: outn wins at the high end of the bisection range
      let valid = 0
    end
  end

  * signal input that cancels the step
  if valid > 0
    repeat $&steps
      let middle = (low + high)/2
      let vp = vcm + middle/2
      let vn = vcm - middle/2
      alter vsp dc = $&vp
      alter vsn dc = $&vn
      let tnext = tnext + period
      delete all
      stop when time > $&tnext
      resume
      let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
      if decision > 0
        let high = middle
      else
        let low = middle
      end
    end
    let cancel[$&index] = (low + high)/2
  end
  let index = index + 1
end

* A stop that ngspice passed over leaves the transient at its end.
if valid > 0
  let reached = time[length(time)-1]
  if reached > tnext + 1.5*tmax
    echo Error: the transient ran past a stop
    let valid = 0
  end
end

* The ratio keeps its sign, so crossed integrator inputs read negative.
if valid > 0
  let cancel_pos_mv = cancel[0]*1e3
  let cancel_neg_mv = cancel[1]*1e3
  let ratio         = (cancel[1] - cancel[0])/(2*vstep)
  print cancel_pos_mv cancel_neg_mv
  print ratio
end
.endc
