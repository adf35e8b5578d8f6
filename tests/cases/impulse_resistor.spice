* impulse_resistor.spice
* ----------------------------------------------------------------------------
* impulse_resistor.spice    a comparator with a resistor across its tail
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
XMFP p vsp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
XMFN q vsn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
XMTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=8 m=1
Rtail tail vss 10k
.ends comparator
