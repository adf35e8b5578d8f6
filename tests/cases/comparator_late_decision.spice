* comparator_late_decision.spice
* ----------------------------------------------------------------------------
* comparator_late_decision.spice    both outputs loaded into a late decision
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Xcore vdd vss clk vsp vsn vip vin outp outn comparator_core
Clatep outp vss 1.3p
Claten outn vss 1.3p
.ends comparator
