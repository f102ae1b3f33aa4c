* Offset transconductor, common-gate pair into the folding nodes
.subckt cfia_offset_gm fp fn dacp dacn bias ibn_off pd vss

* tails, two and a half units of the input current
* gm/ID 4.5 at L 8u, four 1.25 uA fingers
xmin ibn_off ibn_off vss vss sg13_hv_nmos w=4u l=8u ng=4
* ten fingers, 12.5 uA, so each folding node gives 10 uA less the DAC's mid-code share
* Their mismatch is an offset the search trims.
xmtailp dacn ibn_off vss vss sg13_hv_nmos w=10u l=8u ng=10
xmtailn dacp ibn_off vss vss sg13_hv_nmos w=10u l=8u ng=10

* common-gate pair
* Current pushed into dacp is taken from the draw on fn, so more current on dacp
* acts as a positive input. The pair passes the DAC current at unity, so no gm
* enters the trim step.
* gm/ID 15 at L 1u, 10 uA in four fingers
xmp fp bias dacn vss sg13_hv_nmos w=20u l=1u ng=4
xmn fn bias dacp vss sg13_hv_nmos w=20u l=1u ng=4

* gate bias, replicas at the common-gate density: source nodes sit one tail Vgs above vss
xmstack bias bias middle vss sg13_hv_nmos w=1u l=1u
xmfoot middle middle vss vss sg13_hv_nmos w=0.5u l=8u

* power-down parking
xpdin ibn_off pd vss vss sg13_hv_nmos w=1u l=0.5u
xpdbias bias pd vss vss sg13_hv_nmos w=1u l=0.5u

* wire loads
xcbias bias vss cparasitic c=10f
xcdacp dacp vss cparasitic c=10f
xcdacn dacn vss cparasitic c=10f
.ends cfia_offset_gm
