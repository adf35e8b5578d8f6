* unitcap_wiring_first_sg13g2.spice
* ----------------------------------------------------------------------------
* unitcap_wiring_first_sg13g2.spice    two units, 1 fF of wiring on the first
* ----------------------------------------------------------------------------

.subckt pair top a b vss
X0 top a cap_cmim W=2.43u L=2.43u
X1 top b cap_cmim W=2.43u L=2.43u
X2 vss vss cap_cmim W=2.43u L=2.43u
Cw0 a top 1e-15
.ends pair
