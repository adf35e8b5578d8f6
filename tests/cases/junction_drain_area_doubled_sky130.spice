* junction_drain_area_doubled_sky130.spice
* ----------------------------------------------------------------------------
* junction_drain_area_doubled_sky130.spice    matched pair with the ad of XMFP doubled
* ----------------------------------------------------------------------------

.subckt matched_pair g1p g1n g2p g2n dp dn s vss
XMFP dp g1p s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=1.8 pd=5.8 as=0.9 ps=5.8 mult=1 m=1
XMFN dn g1n s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.9 pd=5.8 as=0.9 ps=5.8 mult=1 m=1
XMSP dp g2p s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.9 pd=5.8 as=0.9 ps=5.8 mult=4 m=4
XMSN dn g2n s vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.9 pd=5.8 as=0.9 ps=5.8 mult=4 m=4
XMDUMMY s vss s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.3375 pd=2.175 as=0.3375 ps=2.175 mult=2 m=2
.ends matched_pair
