* noise_no_comparator.spice
* ----------------------------------------------------------------------------
* noise_no_comparator.spice    a netlist without the comparator
* ----------------------------------------------------------------------------

.subckt switch vdd vss d g
XMS d g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends switch
