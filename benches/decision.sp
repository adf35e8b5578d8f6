* decision.sp
* ----------------------------------------------------------------------------
* decision.sp    comparator decision time from the trip point
* ----------------------------------------------------------------------------

* ============================================================================
* Conditions
* ============================================================================

.param vcm   = {vdd/2}
.param tclk  = 12n
.param tedge = 80p
.param cload = 5f
.param vod   = 1m
.param vd    = 0
.param side  = 0

* ============================================================================
* Testbench
* ============================================================================

Vsupply vdd  0  {vdd}
Vclock  clk  0  PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vsp     vsp  0  {vcm+(vd+side*vod)/2}
Vsn     vsn  0  {vcm-(vd+side*vod)/2}
Vip     vip  0  {vcm}
Vin     vin  0  {vcm}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator
Cloadp  outp 0  {cload}
Cloadn  outn 0  {cload}

* ============================================================================
* Trip point and decision time
* ============================================================================

.control
set wr_singlescale
set wr_vecnames

* timing from the clock source
* The evaluation phase is 5.92 ns and the decision is read two clock edges
* before the clock falls, so that a decision past the 5 ns row is still read
* and judged.
let pulse     = @vclock[pulse]
let half      = pulse[1]/2
let period    = pulse[6]
let stop      = 2*period
let tstep     = period/500
let read_time = 2*period - 2*pulse[3]
let second    = period + pulse[2]

* Vectors made after the first analysis belong to its plot and vanish at the
* next one, so every value that crosses a run is declared here.
let low       = -64m
let high      = 64m
let middle    = 0
let trip      = 0
let valid     = 1
let time_outp = 0
let time_outn = 0

* Every trial runs two cycles with the same input and reads the second
* decision, so the trip point and the overdrive runs see the same history.
* The loser is watched from the second rising clock edge, because the first
* decision starts from the operating point and may still be resetting there.

* bracket
alterparam vd = $&low
reset
tran $&tstep $&stop
let output = v(outp) - v(outn)
meas tran low_end find output at=$&read_time
if low_end > 0
  echo Error: outp wins at the low end of the bisection range
  let valid = 0
end
alterparam vd = $&high
reset
tran $&tstep $&stop
let output = v(outp) - v(outn)
meas tran high_end find output at=$&read_time
if high_end < 0
  echo Error: outn wins at the high end of the bisection range
  let valid = 0
end

* bisection on the signal input
repeat 15
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran $&tstep $&stop
  let output = v(outp) - v(outn)
  meas tran trial find output at=$&read_time
  if trial > 0
    let high = middle
  else
    let low = middle
  end
end
let trip = (low + high)/2
let trip_mv = trip*1e3
print trip_mv
alterparam vd = $&trip

* positive overdrive, outp must win
alterparam side = 1
reset
tran $&tstep $&stop
wrdata decision_outp.txt v(vdd) v(clk) v(outp) v(outn)
meas tran win_outp  find v(outp) at=$&read_time
meas tran lose_outn max v(outn) from=$&second to=$&stop
if win_outp < half
  echo Error: outp did not win at the positive overdrive
  let valid = 0
end
if lose_outn > half
  echo Error: outn crossed vdd/2 at the positive overdrive
  let valid = 0
end
if valid > 0
  meas tran tdec_outp trig v(clk) val=$&half rise=1 td=$&period targ v(outp) val=$&half rise=1 td=$&period
  let time_outp = tdec_outp
end

* negative overdrive, outn must win
alterparam side = -1
reset
tran $&tstep $&stop
wrdata decision_outn.txt v(vdd) v(clk) v(outp) v(outn)
meas tran win_outn  find v(outn) at=$&read_time
meas tran lose_outp max v(outp) from=$&second to=$&stop
if win_outn < half
  echo Error: outn did not win at the negative overdrive
  let valid = 0
end
if lose_outp > half
  echo Error: outp crossed vdd/2 at the negative overdrive
  let valid = 0
end
if valid > 0
  meas tran tdec_outn trig v(clk) val=$&half rise=1 td=$&period targ v(outn) val=$&half rise=1 td=$&period
  let time_outn = tdec_outn
end

* slower of the two sides
if valid > 0
  let tdec = time_outp
  if time_outn > time_outp
    let tdec = time_outn
  end
  let tdec_outp_ns = time_outp*1e9
  let tdec_outn_ns = time_outn*1e9
  let tdec_ns      = tdec*1e9
  print tdec_outp_ns tdec_outn_ns
  print tdec_ns
end
.endc
