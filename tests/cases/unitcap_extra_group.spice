* unitcap_extra_group.spice
* ----------------------------------------------------------------------------
* unitcap_extra_group.spice    a third group that the schematic lacks
* ----------------------------------------------------------------------------

.subckt pair top a b c vss
X0 top a sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X1 top b sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X2 top c sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends pair
