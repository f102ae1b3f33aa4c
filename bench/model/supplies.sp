* Supplies, control levels and the bias block's currents for the block decks of the model
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}

* bias block currents, read from its own run at this corner
igmi_n vdd ibn_gmi {i_gmi_n}
igmf_n vdd ibn_gmf {i_gmf_n}
isum_n vdd ibn_sum {i_sum_n}
icm_n vdd ibn_cm {i_cm_n}
ioff_n vdd ibn_off {i_off_n}
igmi_p ibp_gmi 0 {i_gmi_p}
igmf_p ibp_gmf 0 {i_gmf_p}
isum_p ibp_sum 0 {i_sum_p}
icm_p ibp_cm 0 {i_cm_p}
idac_p ibp_dac 0 {i_dac_p}

* trim code at its middle, as the level shifters give it
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
vc8 c8 0 {vdd}
vc0b c0b 0 {vdd}
vc1b c1b 0 {vdd}
vc2b c2b 0 {vdd}
vc3b c3b 0 {vdd}
vc4b c4b 0 {vdd}
vc5b c5b 0 {vdd}
vc6b c6b 0 {vdd}
vc7b c7b 0 {vdd}
vc8b c8b 0 0
