* Bias block alone: ordinary operating point, awake, into copies of the diodes that it feeds
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdd 0 vdd_logic pd pdb ready ibn_gmi ibp_gmi ibn_gmf ibp_gmf
+ ibn_sum ibp_sum ibn_cm ibp_cm ibn_off ibp_dac cfia_bias
cready ready 0 5f

* NMOS diodes of the core, summing stage and CMFB
vmgmi_n ibn_gmi dgmi_n 0
xdgmi_n dgmi_n dgmi_n 0 0 sg13_hv_nmos w=16u l=4u ng=2
vmgmf_n ibn_gmf dgmf_n 0
xdgmf_n dgmf_n dgmf_n 0 0 sg13_hv_nmos w=16u l=4u ng=2
vmsum_n ibn_sum dsum_n 0
xdsum_n dsum_n dsum_n 0 0 sg13_hv_nmos w=16u l=4u ng=2
vmcm_n ibn_cm dcm_n 0
xdcm_n dcm_n dcm_n 0 0 sg13_hv_nmos w=16u l=4u ng=2
vmoff_n ibn_off doff_n 0
xdoff_n doff_n doff_n 0 0 sg13_hv_nmos w=4u l=8u ng=4

* PMOS diodes
vmgmi_p dgmi_p ibp_gmi 0
xdgmi_p dgmi_p dgmi_p vdd vdd sg13_hv_pmos w=12u l=1u ng=2
vmgmf_p dgmf_p ibp_gmf 0
xdgmf_p dgmf_p dgmf_p vdd vdd sg13_hv_pmos w=12u l=1u ng=2
vmsum_p dsum_p ibp_sum 0
xdsum_p dsum_p dsum_p vdd vdd sg13_hv_pmos w=80u l=2u ng=8
vmcm_p dcm_p ibp_cm 0
xdcm_p dcm_p dcm_p vdd vdd sg13_hv_pmos w=12u l=1u ng=2
vmdac_p ddac_p ibp_dac 0
xddac_p ddac_p ddac_p vdd vdd sg13_hv_pmos w=28u l=4u ng=8

* method marker
* A DC solve puts this isolated node at 1 V. A transient start would leave it near zero, because
* of its 1 s time constant.
vmethod method_source 0 1
rmethod method_source method 1g
cmethod method 0 1

.control
* Newton, gmin and source stepping only
* With zero step and time the transient fallback is off, so a failed solve stops the run.
optran 1 1 1 0 0 0
op
let unit_ua = i(vmgmi_n) * 1e6
let feedback_ua = i(vmgmf_n) * 1e6
let summing_ua = i(vmsum_n) * 1e6
let cmfb_ua = i(vmcm_n) * 1e6
let offset_ua = i(vmoff_n) * 1e6
let dac_ua = i(vmdac_p) * 1e6
let ready_v = v(ready)
let dc_method = v(method)
print unit_ua feedback_ua summing_ua cmfb_ua offset_ua dac_ua ready_v dc_method
if dc_method < 0.5
  echo "refused: the point did not come from a DC solve"
  quit 1
end
.endc
.end
