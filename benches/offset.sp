* offset.sp
* ----------------------------------------------------------------------------
* offset.sp    comparator offset by bisection in one transient
* ----------------------------------------------------------------------------

* ============================================================================
* Conditions
* ============================================================================

.param vcm       = {vdd/2}
.param treset    = 3n
.param tevaluate = 6.5n
.param tedge     = 80p
.param tmax      = 40p
.param cload     = 5f
.param span      = 128m
.param steps     = 12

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
Vip     vip  0  {vcm}
Vin     vin  0  {vcm}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator
Cloadp  outp 0  {cload}
Cloadn  outn 0  {cload}

* ============================================================================
* Bisection
* ============================================================================

.control
let pulse    = @vclock[pulse]
let period   = pulse[6]
let vcm      = @vip[dc]
let low      = -span
let high     = span
let middle   = 0
let decision = 0
let valid    = 1
let cycles   = steps + 3
let tstop    = cycles*period
let tnext    = period - 2*tmax
let vp       = vcm
let vn       = vcm

* Each decision is read at the first time point past two largest steps
* before the clock starts to fall. ngspice may pass over a stop set for an
* exact time and run on to the end, and a stop on a crossing stays set
* until it is deleted.
* The first decision starts from the operating point and is never judged.
* The warm-up cycle holds the low end, which the next cycle checks.
delete all
stop when time > $&tnext
tran $&tmax $&tstop

* low end, outn must win
let tnext = tnext + period
delete all
stop when time > $&tnext
resume
let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]
if decision > 0
  echo Error: outp wins at the low end of the bisection range
  let valid = 0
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

* one decision a period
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
end

* A stop that ngspice passed over leaves the transient at its end.
if valid > 0
  let reached = time[length(time)-1]
  if reached > tnext + 1.5*tmax
    echo Error: the transient ran past a stop
    let valid = 0
  end
end

if valid > 0
  let vos_mv = (low + high)/2*1e3
  print vos_mv
end
.endc
