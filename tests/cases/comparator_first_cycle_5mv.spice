* comparator_first_cycle_5mv.spice
* ----------------------------------------------------------------------------
* comparator_first_cycle_5mv.spice    5 mV on the signal input, first cycle only
* ----------------------------------------------------------------------------

* The offset holds through the first decision and is gone before the second
* clock edge, so the first decision goes to outp at either overdrive.
.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Voffset vsp_core vsp PWL(0 5m 9n 5m 9.1n 0)
Xcore   vdd vss clk vsp_core vsn vip vin outp outn comparator_core
.ends comparator
