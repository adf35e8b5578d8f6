* comparator_offset_2mv.spice
* ----------------------------------------------------------------------------
* comparator_offset_2mv.spice    2 mV in series with the signal input
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Voffset vsp_core vsp 2m
Xcore   vdd vss clk vsp_core vsn vip vin outp outn comparator_core
.ends comparator
