* impulse_wiring.spice
* ----------------------------------------------------------------------------
* impulse_wiring.spice    a comparator with a wiring resistor in its tail net
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
XMFP p vsp tail__a1t0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
XMFN q vsn tail__a1t0 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
XMTAIL tail__a1t1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=8 m=1
Rw0 tail__a1t0 tail__a1t1 12.5
.ends comparator
