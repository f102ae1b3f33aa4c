* Linear stand-ins for the kit's devices, enough to reach the probes from a deck
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=0
rchannel d s 10k
cgate g s 1p
rgate g s 1g
.ends sg13_hv_pmos
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 ad=0 pd=0 as=0 ps=0 pre_layout=0
rchannel d s 10k
cgate g s 1p
rgate g s 1g
.ends sg13_hv_nmos
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1p
.ends cap_cmim
.subckt rppd plus minus bulk w=1u l=1u
r1 plus minus 1k
.ends rppd
