* Output common-mode feedback amplifier
.subckt cfia_cmfb outp outn cmc vdd vss ibn ibp pd pdb

* bias reference
xmbp ibp ibp vdd vdd sg13_hv_pmos w=12u l=1u ng=2
* gm/ID 10 at L 1u, 5 uA unit
xmbn ibn ibn vss vss sg13_hv_nmos w=16u l=4u ng=2
* gm/ID 10 at L 4u, 5 uA unit

* output common-mode sense
xrsp outp vcm vss rppd w=0.5u l=390u
* 200 kohm a side
xrsn outn vcm vss rppd w=0.5u l=390u
xcsp outp vcm cap_cmim w=12u l=12u
xcsn outn vcm cap_cmim w=12u l=12u

* VOCM = vdd/3, divider off in power-down
xrv1 vdd vm1 vss rppd w=0.5u l=390u
xrv2 vm1 vocm vss rppd w=0.5u l=390u
xrv3 vocm vm2 vss rppd w=0.5u l=390u
xmvs vm2 pdb vss vss sg13_hv_nmos w=4u l=0.45u
xcv vocm vss cap_cmim w=20u l=20u

* degenerated PMOS pair, split tails
xmt1 s1 ibp vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmt2 s2 ibp vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xrd s1 s2 vss rppd w=0.5u l=312u
* 160 kohm: 80 kohm a side over a 1/gm of 20 kohm gives 0.4 of the pair's first transconductance,
* against the sinks' mirror ratio of 2.5, so the loop gain stays what it was with 40 kohm and one unit
xmp1 cmc vcm s1 s1 sg13_hv_pmos w=12u l=1u ng=2
* gm/ID 10 at L 1u, 5 uA
xmp2 dump vocm s2 s2 sg13_hv_pmos w=12u l=1u ng=2

* loads, cmc mirrors into the summing-node sinks
* gm/ID 10 at L 4u, 5 uA unit, matches the sinks
xmdc cmc cmc vss vss sg13_hv_nmos w=16u l=4u ng=2
xmdd dump dump vss vss sg13_hv_nmos w=16u l=4u ng=2

* wire loads
xwvcm vcm vss cparasitic c=10f
xwcmc cmc vss cparasitic c=10f
.ends cfia_cmfb
