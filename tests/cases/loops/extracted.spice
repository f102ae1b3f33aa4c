* The cells of bench loops
* cfia_core, extracted by Magic
.subckt cfia_core inp inn outp outn fp fn vdd vss ibn_in ibp_in ibn_fb ibp_fb
X7 s2p xgm2_g3p fn vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X20 xgm1_g3p ibp_in vdd vdd sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X26 s1p xgm1_g3p fp vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X30 s1n xgm1_g3n fn vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X54 fp xgm1_g3p s1p vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X73 fn xgm2_g3p s2p vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X87 s2p xgm2_g3p fn vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X95 xgm2_g3p vdd cap_cmim l=20u w=20u
X100 xgm2_d1p xgm2_vcg xgm2_g3p vss sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X115 xgm1_g3p vdd cap_cmim l=20u w=20u
X129 s1p xgm1_g3p fp vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X137 fp xgm1_g3p s1p vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X143 xgm1_g3p xgm1_vcg xgm1_d1p vss sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X158 fn xgm2_g3p
+ s2p vdd sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
Cw32 fp xgm1_g3p 1.79672e-15
Cw420 s1p xgm1_g3p 1.48153e-15
Cw444 s2p xgm2_g3p 1.31535e-15
.ends cfia_core

.subckt cfia_cmfb outp outn cmc vdd vss ibn ibp pd pdb
xmdc cmc cmc vss vss sg13_hv_nmos w=16u l=4u ng=2
.ends cfia_cmfb
