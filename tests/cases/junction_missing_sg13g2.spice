* junction_missing_sg13g2.spice
* ----------------------------------------------------------------------------
* junction_missing_sg13g2.spice    matched pair written without junctions
* ----------------------------------------------------------------------------

.subckt matched_pair g1p g1n g2p g2n dp dn s vss
XMFP dp g1p s vss sg13_lv_nmos L=0.15u W=4u ng=4 m=1
XMFN dn g1n s vss sg13_lv_nmos L=0.15u W=4u ng=4 m=1
XMSP dp g2p s vss sg13_lv_nmos L=0.15u W=4u ng=4 m=4
XMSN dn g2n s vss sg13_lv_nmos L=0.15u W=4u ng=4 m=4
XMDUMMY s vss s vss sg13_lv_nmos L=0.15u W=1u ng=1 m=2
.ends matched_pair
