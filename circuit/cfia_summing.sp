* Folded-cascode summing stage with Miller-compensated class-A outputs
.subckt cfia_summing fp fn outp outn cmc vdd vss ibn ibp pd pdb

* bias references
xmbn ibn ibn vss vss sg13_hv_nmos w=16u l=4u ng=2
* gm/ID 10 at L 4u, 5 uA unit
xmbp ibp ibp vdd vdd sg13_hv_pmos w=80u l=2u ng=8
* gm/ID 15 at L 2u, 5 uA unit, so the folding sources keep 0.2 V. At L 1u the ten-unit copy
* spread by 9% between mismatch draws at ss and -40 C, which the common-mode loop had to absorb.

* PMOS cascode bias, triode device sets the folding-source drop
xmqt qr vbpc vdd vdd sg13_hv_pmos w=8u l=4u
xmqd vbpc vbpc qr vdd sg13_hv_pmos w=20u l=0.5u ng=2
* cascode density at 5 uA
xmqs vbpc ibn vss vss sg13_hv_nmos w=16u l=4u ng=2

* output load bias
* The loads get their own gate line. On the folding sources' line their drain capacitance
* coupled the output common mode into the folding currents ten times over, which cancelled
* the Miller capacitors for the common mode and left that loop near 20 degrees.
xmld vbpl vbpl vdd vdd sg13_hv_pmos w=12u l=2u
* gm/ID 8 at L 2u, 5 uA unit, small gate area on the outputs
xmls vbpl ibn vss vss sg13_hv_nmos w=16u l=4u ng=2

* NMOS cascode bias
xmrs vbnc ibp vdd vdd sg13_hv_pmos w=80u l=2u ng=8
xmrd vbnc vbnc nr vss sg13_hv_nmos w=12u l=1u ng=2
* cascode density at 5 uA
xmrt nr vbnc vss vss sg13_hv_nmos w=2u l=4u

* folding sources
xmfp fp ibp vdd vdd sg13_hv_pmos w=800u l=2u ng=80
* 50 uA, ten units: two M3 currents of 15, the offset pair's 10 and the cascode's 10
xmfn fn ibp vdd vdd sg13_hv_pmos w=800u l=2u ng=80

* PMOS cascodes down to the summing nodes
xmcp xp vbpc fp vdd sg13_hv_pmos w=48u l=0.5u ng=4
* gm/ID 15 at L 0.5u, 10 uA
xmcn xn vbpc fn vdd sg13_hv_pmos w=48u l=0.5u ng=4

* NMOS cascoded sinks, all of them common-mode controlled
xmncp xp vbnc np vss sg13_hv_nmos w=28u l=1u ng=4
* gm/ID 15 at L 1u, 10 uA
xmncn xn vbnc nn vss sg13_hv_nmos w=28u l=1u ng=4
* Two and a half units of the common-mode amplifier's diode, 12.5 uA at balance, which centres the
* output common mode against the summing nodes' inflow of about 11.8 uA at tt. A fixed 5 uA unit
* beside a one-unit mirror left the loop about 3.6 uA of reach above balance at ss and -40 C, and in
* two draws of twenty the outputs started and stayed near ground with that loop at its end.
xmscp np cmc vss vss sg13_hv_nmos w=40u l=4u ng=5
* L 4u so the current holds at 0.3 V drain
xmscn nn cmc vss vss sg13_hv_nmos w=40u l=4u ng=5

* class-A outputs, X on the plus side drives outp
xmdp outp xp vss vss sg13_hv_nmos w=56u l=1u ng=8
* gm/ID 12 at L 1u, 50 uA, output pole above 6 fc
xmdn outn xn vss vss sg13_hv_nmos w=56u l=1u ng=8
xmlp outp vbpl vdd vdd sg13_hv_pmos w=120u l=2u ng=10
* 50 uA, ten units
xmln outn vbpl vdd vdd sg13_hv_pmos w=120u l=2u ng=10

* Miller compensation with nulling resistors
xrzp xp zp vss rppd w=1u l=20u
xrzn xn zn vss rppd w=1u l=20u
xccp zp outp cap_cmim w=35u l=35u
xccn zn outn cap_cmim w=35u l=35u

* outputs parked low in power-down
xmpkp outp pd vss vss sg13_hv_nmos w=4u l=0.45u
xmpkn outn pd vss vss sg13_hv_nmos w=4u l=0.45u

* wire loads
xwfp fp vss cparasitic c=20f
xwfn fn vss cparasitic c=20f
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends cfia_summing
