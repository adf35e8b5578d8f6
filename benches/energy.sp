* energy.sp
* ----------------------------------------------------------------------------
* energy.sp    comparator energy per decision from supply and clock
* ----------------------------------------------------------------------------

* ============================================================================
* Conditions
* ============================================================================

.param vcm   = {vdd/2}
.param tclk  = 10n
.param tedge = 80p
.param cload = 5f
.param vod   = 1m
.param vd    = 0
.param swing = 0

* ============================================================================
* Testbench
* ============================================================================

* The input steps 15 % of a period into the reset phase and alternates
* between trip + vod and trip - vod, starting with trip + vod.
Vsupply vdd  0  {vdd}
Vclock  clk  0  PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vsp     vsp  0  PULSE({vcm+(vd+swing*vod)/2} {vcm+(vd-swing*vod)/2} {1.15*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})
Vsn     vsn  0  PULSE({vcm-(vd+swing*vod)/2} {vcm-(vd-swing*vod)/2} {1.15*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})
Vip     vip  0  {vcm}
Vin     vin  0  {vcm}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator
Cloadp  outp 0  {cload}
Cloadn  outn 0  {cload}

* ============================================================================
* Trip point and charge over 64 decisions
* ============================================================================

.control
set wr_singlescale
set wr_vecnames

* timing from the clock source
let pulse     = @vclock[pulse]
let supply    = @vsupply[dc]
let period    = pulse[6]
let stop      = 2*period
let tstep     = period/500
let read_time = 1.95*period

* Two warm-up decisions precede the 64 counted ones. The window runs from the
* middle of a reset phase to the same point 64 periods later.
let window_start = 2.25*period
let window_end   = 66.25*period
let long_stop    = 67*period

* Vectors made after the first analysis belong to its plot and vanish at the
* next one, so every value that crosses a run is declared here.
let low    = -64m
let high   = 64m
let middle = 0
let trip   = 0
let valid  = 1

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

* 64 decisions about the trip point
alterparam vd = $&trip
alterparam swing = 1
reset
tran $&tstep $&long_stop
wrdata energy.txt v(vdd) v(clk) v(outp) v(outn) v(vsp) v(vsn) i(vsupply) i(vclock)

* The clock source returns its charge on the falling edge, so only the
* current that it delivers counts, as a clock driver draws it from its supply.
let supply_current = -i(vsupply)
let clock_current  = -i(vclock)
let clock_drawn    = (clock_current + abs(clock_current))/2
meas tran qsupply integ supply_current from=$&window_start to=$&window_end
meas tran qclock  integ clock_drawn    from=$&window_start to=$&window_end
if valid > 0
  let e_pj       = supply*(qsupply + qclock)/64*1e12
  let qsupply_fc = qsupply/64*1e15
  let qclock_fc  = qclock/64*1e15
  print qsupply_fc qclock_fc
  print e_pj
end
.endc
