* unitcap_unknown_device.spice
* ----------------------------------------------------------------------------
* unitcap_unknown_device.spice    a unit drawn with a device that no library holds
* ----------------------------------------------------------------------------

.subckt pair top a b vss
X0 top a sky130_fd_pr__cap_mim_m3_1 W=2 L=2
X1 top b sky130_fd_pr__cap_mim_m3_9 W=2 L=2
.ends pair
