* Input switch to the trim position
.subckt cfia_cal_switch inp inn gp gn cal calb vdd vss

* inp to gp, always on to match the gn path
xmpn inp vdd gp vss sg13_hv_nmos w=4u l=0.45u
xmpp inp vss gp vdd sg13_hv_pmos w=8u l=0.45u

* inn to gn in normal operation
xmnn inn calb gn vss sg13_hv_nmos w=4u l=0.45u
xmnp inn cal gn vdd sg13_hv_pmos w=8u l=0.45u

* inp to gn in trim
xmtn inp cal gn vss sg13_hv_nmos w=4u l=0.45u
xmtp inp calb gn vdd sg13_hv_pmos w=8u l=0.45u
.ends cfia_cal_switch
