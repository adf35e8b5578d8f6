* unitcap_garbled.spice
* ----------------------------------------------------------------------------
* unitcap_garbled.spice    a wiring capacitor without a readable value
* ----------------------------------------------------------------------------

.subckt pair top a b vss
X0 top a sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X1 top b sky130_fd_pr__cap_mim_m3_1 W=2 L=2
Cw0 a top lots
.ends pair
