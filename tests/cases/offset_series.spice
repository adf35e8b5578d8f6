* offset_series.spice
* ----------------------------------------------------------------------------
* offset_series.spice    known offset in series with vsp
* ----------------------------------------------------------------------------

.param series = 3m

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Voffset vsp_core vsp {series}
Xcore   vdd vss clk vsp_core vsn vip vin outp outn comparator_core
.ends comparator
