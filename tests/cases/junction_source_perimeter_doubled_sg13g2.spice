* junction_source_perimeter_doubled_sg13g2.spice
* ----------------------------------------------------------------------------
* junction_source_perimeter_doubled_sg13g2.spice    matched pair with the ps of XMSN doubled
* ----------------------------------------------------------------------------

.subckt matched_pair g1p g1n g2p g2n dp dn s vss
XMFP dp g1p s vss sg13_lv_nmos L=0.15u W=4u ng=4 ad=0.96p pd=5.92u as=0.96p ps=5.92u m=1
XMFN dn g1n s vss sg13_lv_nmos L=0.15u W=4u ng=4 ad=0.96p pd=5.92u as=0.96p ps=5.92u m=1
XMSP dp g2p s vss sg13_lv_nmos L=0.15u W=4u ng=4 ad=0.96p pd=5.92u as=0.96p ps=5.92u m=4
XMSN dn g2n s vss sg13_lv_nmos L=0.15u W=4u ng=4 ad=0.96p pd=5.92u as=0.96p ps=11.84u m=4
XMDUMMY s vss s vss sg13_lv_nmos L=0.15u W=1u ng=1 ad=0.36p pd=2.22u as=0.36p ps=2.22u m=2
.ends matched_pair
