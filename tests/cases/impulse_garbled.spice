* impulse_garbled.spice
* ----------------------------------------------------------------------------
* impulse_garbled.spice    a comparator whose input device lost its nodes
* ----------------------------------------------------------------------------

.subckt comparator vdd vss clk vsp vsn vip vin outp outn
XMFP p vsp sky130_fd_pr__nfet_01v8 L=0.5 W=4
XMFN q vsn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=4 m=1
.ends comparator
