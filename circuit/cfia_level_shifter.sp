* 1.2 V to vdd level shifter
.subckt cfia_level_shifter in out outb vdd vdd_logic vss

* input inverter on vdd_logic
* wide PMOS, since its gate drive is only 1.08 V at ss_cold
xinvert_p in_b in vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u
* drives one pull-down gate
xinvert_n in_b in vss vss sg13_hv_nmos w=1u l=0.45u

* pull-downs
* wide and short, so a 0.9 V gate at ss and -40 C still beats the latch at 3.6 V
xpull_a node_a in vss vss sg13_hv_nmos w=6u l=0.45u ng=2
* same as xpull_a
xpull_b node_b in_b vss vss sg13_hv_nmos w=6u l=0.45u ng=2

* cross-coupled loads
* narrow and long to lose against the pull-downs
xload_a node_a node_b vdd vdd sg13_hv_pmos w=0.5u l=3u
* same as xload_a
xload_b node_b node_a vdd vdd sg13_hv_pmos w=0.5u l=3u

* output buffers
* 2:1 for equal edges into 50 fF of switch gates
xbuffer_ap out node_a vdd vdd sg13_hv_pmos w=4u l=0.45u
* minimum length, half the PMOS width
xbuffer_an out node_a vss vss sg13_hv_nmos w=2u l=0.45u
* same as xbuffer_ap
xbuffer_bp outb node_b vdd vdd sg13_hv_pmos w=4u l=0.45u
* same as xbuffer_an
xbuffer_bn outb node_b vss vss sg13_hv_nmos w=2u l=0.45u

* wire loads
xwire_a node_a vss cparasitic c=5f
xwire_b node_b vss cparasitic c=5f
xwire_in_b in_b vss cparasitic c=5f
.ends cfia_level_shifter
