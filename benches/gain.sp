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
* Each input sits on the top plate of its own capacitor, signal_input or
* integrator_input, whose bottom plate the bisection drives. The runner
* defines both cells, as the quantiser's C_DAC and C_int or as plain sources.
* The top plates float from a quarter into the first reset phase.
Vsupply vdd  0  {vdd}
Vclock  clk  0  PULSE(0 {vdd} {treset} {tedge} {tedge} {tevaluate-tedge} {treset+tevaluate})
Vtie    tie  0  PWL(0 1 {treset/4} 1 {treset/4+tedge} 0)
Vsp     bsp  0  {vcm-span/2}
Vsn     bsn  0  {vcm+span/2}
Vip     bip  0  {vcm+vstep/2}
Vin     bin  0  {vcm-vstep/2}
Xcsp    vsp bsp 0 tie signal_input
Xcsn    vsn bsn 0 tie signal_input
Xcip    vip bip 0 tie integrator_input
Xcin    vin bin 0 tie integrator_input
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
let held     = vector(2)
let low      = 0
let high     = 0
let level    = 0
let decision = 0
let valid    = 1
let count    = 0
let total    = steps + 2
let cycles   = 2*steps + 5
let tstop    = cycles*period
let tnext    = period - 2*tmax
let tread    = 0
let vp       = vcm
let vn       = vcm
let index    = 0
let node     = 0
let node_low    = 0
let node_high   = 0
let step_low    = 0
let step_high   = 0

* Each decision is read at the first time point past two largest steps
* before the clock starts to fall. ngspice may pass over a stop set for an
* exact time and run on to the end, and a stop on a crossing stays set
* until it is deleted.
* The first decision starts from the operating point and is never judged.
* The warm-up cycle holds the low end with the positive integrator step.
delete all
stop when time > $&tnext
tran $&tmax $&tstop

* Every level of a side is read on the input nodes two largest steps before
* the clock rises, at the end of the reset phase, where the gate charge of
* the last evaluation has returned. The first two levels are the ends of the range, and the rest
* are the bisection.
foreach side 1 -1
  let low   = -span
  let high  = span
  let count = 0

  * integrator step on the bottom plates
  if valid > 0
    let vp = vcm + $side*vstep/2
    let vn = vcm - $side*vstep/2
    alter vip dc = $&vp
    alter vin dc = $&vn
  end

  repeat $&total
    if valid > 0
      let level = (low + high)/2
      if count = 0
        let level = low
      end
      if count = 1
        let level = high
      end
      let vp = vcm + level/2
      let vn = vcm - level/2
      alter vsp dc = $&vp
      alter vsn dc = $&vn
      let tread = tnext + pulse[2]
      let tnext = tnext + period
      delete all
      stop when time > $&tread
      resume
      let node = v(vsp)[length(time)-1] - v(vsn)[length(time)-1]
      let step = v(vip)[length(time)-1] - v(vin)[length(time)-1]
      delete all
      stop when time > $&tnext
      resume
      let decision = v(outp)[length(time)-1] - v(outn)[length(time)-1]

      * low end, outn must win
      if count = 0
        if decision > 0
          echo Error: outp wins at the low end of the bisection range
          let valid = 0
        end
        let node_low = node
        let step_low = step
      end

      * high end, outp must win
      if count = 1
        if decision < 0
          echo Error: outn wins at the high end of the bisection range
          let valid = 0
        end
        let node_high = node
        let step_high = step
      end

      * signal input that cancels the step
      if count > 1
        if decision > 0
          let high      = level
          let node_high = node
          let step_high = step
        else
          let low      = level
          let node_low = node
          let step_low = step
        end
      end
      let count = count + 1
    end
  end

  * The nodes follow their bottom plates in the same sense.
  if valid > 0
    if node_high <= node_low
      echo Error: the signal nodes do not follow their bottom plates
      let valid = 0
    end
  end
  let cancel[$&index] = (node_low + node_high)/2
  let held[$&index]   = (step_low + step_high)/2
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
  let step_pos_mv   = held[0]*1e3
  let step_neg_mv   = held[1]*1e3
  let ratio         = (cancel[1] - cancel[0])/(held[0] - held[1])
  print cancel_pos_mv cancel_neg_mv
  print step_pos_mv step_neg_mv
  print ratio
end
.endc
