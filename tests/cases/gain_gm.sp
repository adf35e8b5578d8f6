* gain_gm.sp
* ----------------------------------------------------------------------------
* gain_gm.sp    input-pair transconductances during integration
* ----------------------------------------------------------------------------

.param vcm    = {vdd/2}
.param treset = 4n
.param tedge  = 80p
.param tafter = 50p

.csparam tread = {treset+tedge+tafter}

Vsupply vdd  0  {vdd}
Vclock  clk  0  PULSE(0 {vdd} {treset} {tedge} {tedge} 3n 10n)
Vsp     vsp  0  {vcm}
Vsn     vsn  0  {vcm}
Vip     vip  0  {vcm}
Vin     vin  0  {vcm}
Xdut    vdd 0 clk vsp vsn vip vin outp outn comparator

* The transient stops 50 ps after the rising clock edge, where the tail has
* started to fall and p and q are still high, so both pairs are saturated.
.control
save v(xdut.p) v(xdut.tail) @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[gm]
stop when time = $&tread
tran 5p 6n
let last          = length(time) - 1
let signal        = @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[gm]
let integrator    = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[gm]
let drain         = v(xdut.p)
let tail          = v(xdut.tail)
let gm_signal     = signal[last]
let gm_integrator = integrator[last]
let v_drain       = drain[last]
let v_tail        = tail[last]
print v_drain v_tail
print gm_signal gm_integrator
.endc
