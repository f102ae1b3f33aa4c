* The cells of bench loops
* cfia_core
.subckt cfia_gm_pair gp gn sp sn fp fn vdd vss ibn ibp
xmbp ibp ibp vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xm1p d1p gp sp sp sg13_hv_pmos w=160u l=0.45u ng=8
xm1n d1n gn sn sn sg13_hv_pmos w=160u l=0.45u ng=8
xmcp g3p vcg d1p vss sg13_hv_nmos w=12u l=1u ng=2
xmlp g3p ibp vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xccp g3p vdd cap_cmim w=20u l=20u
xm3p sp g3p fp vdd sg13_hv_pmos w=40u l=0.45u ng=4
xm3n sn g3n fn vdd sg13_hv_pmos w=40u l=0.45u ng=4
.ends cfia_gm_pair

.subckt cfia_core inp inn outp outn fp fn vdd vss ibn_in ibp_in ibn_fb ibp_fb
xgm1 inp inn s1p s1n fp fn vdd vss ibn_in ibp_in cfia_gm_pair
xgm2 outp outn s2p s2n fn fp vdd vss ibn_fb ibp_fb cfia_gm_pair
xr1a s1p r1m vss rppd w=4u l=84u
xr1b r1m s1n vss rppd w=4u l=84u
xr2u1 s2p s2n vss rppd w=4u l=84u
.ends cfia_core

* cfia_cmfb
.subckt cfia_cmfb outp outn cmc vdd vss ibn ibp pd pdb
xmdc cmc cmc vss vss sg13_hv_nmos w=16u l=4u ng=2
.ends cfia_cmfb
