* 9-bit offset trim current DAC, offset binary, 256 is zero
.subckt cfia_idac code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code0b code1b code2b code3b code4b code5b code6b code7b code8b
+ outp outn bias ibp_dac pd pdb cal calb vdd vss

* bias input and copies
* gm/ID 8 at L 4u, eight 0.625 uA fingers
xmin ibp_dac ibp_dac vdd vdd sg13_hv_pmos w=28u l=4u ng=8
xmloop loop ibp_dac vdd vdd sg13_hv_pmos w=3.5u l=4u
xmptat ptat ibp_dac vdd vdd sg13_hv_pmos w=7u l=4u ng=2
xmbias bias ibp_dac vdd vdd sg13_hv_pmos w=3.5u l=4u

* Vgs over R
* gm/ID 15 at L 4u, 0.625 uA
xm1 loop sense vss vss sg13_hv_nmos w=6u l=4u
* follower, 7 uA
xm2 ref loop sense vss sg13_hv_nmos w=16u l=2u ng=2
* two in parallel, the rppd of the core's units
xrref sense vss vss rppd w=0.5u l=44u b=9
xrref2 sense vss vss rppd w=0.5u l=44u b=9
xcloop loop vss cap_cmim w=10u l=10u

* PTAT share
* gm/ID 8 at L 4u, four 0.3125 uA fingers
xmpd ptat ptat vss vss sg13_hv_nmos w=2.2u l=4u ng=4
* eighteen fingers against the Vgs over R current, for a flat step from -40 to 85 C with the
* real bias current and the core's rppd
xmps ref ptat vss vss sg13_hv_nmos w=9.9u l=4u ng=18

* Reference at twice the units' summed W/L and a quarter of their length. It carries twice their
* current, because the gate line (about 30 pF) must slew about 1 V at wake-up and codes near 0
* or 511 put the whole DAC current in the output.
xmref ref ref vdd vdd sg13_hv_pmos w=128u l=8u ng=128

* weights
* Each bit is one device of its whole area, one 0.5u finger a unit (gm/ID 8, 11 nA, 0.9% sigma a unit).
* The fingers keep every bit at the unit's width, so the narrow-width shift cannot unbalance the weights.
xw0 drain0 ref vdd vdd sg13_hv_pmos w=0.5u l=32u
xw1 drain1 ref vdd vdd sg13_hv_pmos w=1u l=32u ng=2
xw2 drain2 ref vdd vdd sg13_hv_pmos w=2u l=32u ng=4
xw3 drain3 ref vdd vdd sg13_hv_pmos w=4u l=32u ng=8
xw4 drain4 ref vdd vdd sg13_hv_pmos w=8u l=32u ng=16
xw5 drain5 ref vdd vdd sg13_hv_pmos w=16u l=32u ng=32
xw6 drain6 ref vdd vdd sg13_hv_pmos w=32u l=32u ng=64
xw7 drain7 ref vdd vdd sg13_hv_pmos w=64u l=32u ng=128
xw8 drain8 ref vdd vdd sg13_hv_pmos w=128u l=32u ng=256

* half-step cell
* One unit is half a step. It goes to outn during the search, so code 256 is zero there, and is dumped
* afterwards, which lifts the held code by half a step and centres the sign-only search's residual.
xhalf drainh ref vdd vdd sg13_hv_pmos w=0.5u l=32u
xsh outn calb drainh vdd sg13_hv_pmos w=0.5u l=0.5u
xsd vss cal drainh vdd sg13_hv_pmos w=0.5u l=0.5u

* steering
* a set bit sends its weight to outp
xs0p outp code0b drain0 vdd sg13_hv_pmos w=0.5u l=0.5u
xs0n outn code0 drain0 vdd sg13_hv_pmos w=0.5u l=0.5u
xs1p outp code1b drain1 vdd sg13_hv_pmos w=0.5u l=0.5u
xs1n outn code1 drain1 vdd sg13_hv_pmos w=0.5u l=0.5u
xs2p outp code2b drain2 vdd sg13_hv_pmos w=0.5u l=0.5u
xs2n outn code2 drain2 vdd sg13_hv_pmos w=0.5u l=0.5u
xs3p outp code3b drain3 vdd sg13_hv_pmos w=0.5u l=0.5u
xs3n outn code3 drain3 vdd sg13_hv_pmos w=0.5u l=0.5u
xs4p outp code4b drain4 vdd sg13_hv_pmos w=1u l=0.5u
xs4n outn code4 drain4 vdd sg13_hv_pmos w=1u l=0.5u
xs5p outp code5b drain5 vdd sg13_hv_pmos w=1u l=0.5u
xs5n outn code5 drain5 vdd sg13_hv_pmos w=1u l=0.5u
xs6p outp code6b drain6 vdd sg13_hv_pmos w=2u l=0.5u
xs6n outn code6 drain6 vdd sg13_hv_pmos w=2u l=0.5u
xs7p outp code7b drain7 vdd sg13_hv_pmos w=4u l=0.5u
xs7n outn code7 drain7 vdd sg13_hv_pmos w=4u l=0.5u
xs8p outp code8b drain8 vdd sg13_hv_pmos w=8u l=0.5u ng=2
xs8n outn code8 drain8 vdd sg13_hv_pmos w=8u l=0.5u ng=2

* power-down parking
xpdin ibp_dac pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
xpdref ref pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
xpdloop loop pd vss vss sg13_hv_nmos w=1u l=0.5u
xpdptat ptat pd vss vss sg13_hv_nmos w=1u l=0.5u

* wire loads
xcref ref vss cparasitic c=20f
xcsense sense vss cparasitic c=5f
xcoutp outp vss cparasitic c=10f
xcoutn outn vss cparasitic c=10f
* Each weight drain runs to its two steering switches. Without this load the drain had only the
* junctions of its devices, and the trim transient stopped on code edges with a time step too small
* (at ss and -40 C, 25 us); with ideal code level shifters or with this load it ran.
xcdrain0 drain0 vss cparasitic c=5f
xcdrain1 drain1 vss cparasitic c=5f
xcdrain2 drain2 vss cparasitic c=5f
xcdrain3 drain3 vss cparasitic c=5f
xcdrain4 drain4 vss cparasitic c=5f
xcdrain5 drain5 vss cparasitic c=5f
xcdrain6 drain6 vss cparasitic c=5f
xcdrain7 drain7 vss cparasitic c=5f
xcdrain8 drain8 vss cparasitic c=5f
xcdrainh drainh vss cparasitic c=5f
.ends cfia_idac
