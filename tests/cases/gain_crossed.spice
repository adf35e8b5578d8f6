* gain_crossed.spice
* ----------------------------------------------------------------------------
* gain_crossed.spice    vip and vin exchanged at the comparator
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Xcore vdd vss clk vsp vsn vin vip outp outn comparator_core
.ends comparator
