* Bias block into copies of the diodes that it feeds
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vpdb pdb 0 pwl(0 0 1u 0 1.002u {vdd})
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

* Released from power-down at 1 us; the currents are read at the end, where the start-up has
* finished, because an operating point of this block alone may keep the all-off state.
.tran 10n 8u
.control
set num_threads=1
run
meas tran i_gmi_n find i(vmgmi_n) at=8u
meas tran i_gmf_n find i(vmgmf_n) at=8u
meas tran i_sum_n find i(vmsum_n) at=8u
meas tran i_cm_n find i(vmcm_n) at=8u
meas tran i_off_n find i(vmoff_n) at=8u
meas tran i_gmi_p find i(vmgmi_p) at=8u
meas tran i_gmf_p find i(vmgmf_p) at=8u
meas tran i_sum_p find i(vmsum_p) at=8u
meas tran i_cm_p find i(vmcm_p) at=8u
meas tran i_dac_p find i(vmdac_p) at=8u
let target = 0.99 * i_gmi_n
meas tran bias_up when i(vmgmi_n)=target cross=last
print i_gmi_n i_gmf_n i_sum_n i_cm_n i_off_n i_gmi_p i_gmf_p i_sum_p i_cm_p i_dac_p bias_up
.endc
.end
