* comparator_slow_outp.spice
* ----------------------------------------------------------------------------
* comparator_slow_outp.spice    20 fF more load on outp
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Xcore vdd vss clk vsp vsn vip vin outp outn comparator_core
Cslow outp vss 20f
.ends comparator
