* gain_charge_loss.spice
* ----------------------------------------------------------------------------
* gain_charge_loss.spice    comparator model with a known integrator loss
* ----------------------------------------------------------------------------

* The model decides on (vsp - vsn) + 4 (vip - vin) and draws no charge of its
* own. Each integrator input carries closs to a node that follows the input
* while clk is low and sits at vdd/2 while clk is high, as a gate whose
* channel forms at each evaluation and hands its charge back at each reset.
* An input of capacitance C then keeps C / (C + closs) of its difference
* while the model decides.
.subckt comparator vdd vss clk vsp vsn vip vin outp outn
Bsense x     vss V = (v(vsp) - v(vsn)) + 4*(v(vip) - v(vin))
Boutp  outp  vss V = v(clk)*(0.5 + 0.5*tanh(v(x)/1e-6))
Boutn  outn  vss V = v(clk)*(0.5 - 0.5*tanh(v(x)/1e-6))
Bchp   chp   vss V = v(vip) + v(clk)/v(vdd)*(v(vdd)/2 - v(vip))
Bchn   chn   vss V = v(vin) + v(clk)/v(vdd)*(v(vdd)/2 - v(vin))
Clossp vip   chp {closs}
Clossn vin   chn {closs}
.ends comparator
