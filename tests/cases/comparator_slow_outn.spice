* comparator_slow_outn.spice
* ----------------------------------------------------------------------------
* comparator_slow_outn.spice    20 fF more load on outn
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Xcore vdd vss clk vsp vsn vip vin outp outn comparator_core
Cslow outn vss 20f
.ends comparator
