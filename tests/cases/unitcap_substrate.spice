* unitcap_substrate.spice
* ----------------------------------------------------------------------------
* unitcap_substrate.spice    two units coupled through a floating substrate
* ----------------------------------------------------------------------------

.subckt pair top a b vss
X0 top a sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X1 top b sky130_fd_pr__cap_mim_m3_1 W=2 L=2
Cw0 top untied_substrate 1e-14
Cw1 a untied_substrate 1e-14
Cw2 b untied_substrate 3e-14
.ends pair
