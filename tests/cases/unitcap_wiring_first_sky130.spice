* unitcap_wiring_first_sky130.spice
* ----------------------------------------------------------------------------
* unitcap_wiring_first_sky130.spice    two units, 1 fF of wiring on the first
* ----------------------------------------------------------------------------

.subckt pair top a b vss
X0 top a sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X1 top b sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X2 vss vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
Cw0 a top 1e-15
.ends pair
