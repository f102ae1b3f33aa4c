cfia_bias block bench

* slow supply ramp, then 100 us of power-down and its release
vsupply vdd 0 pwl(0 0 100u {vdd})
vsense vdd vdd_dut 0
vlogic vdd_logic 0 {vdd_logic}
vpd pd_source 0 pwl(0 0 150u 0 150.002u {vdd} 250u {vdd} 250.002u 0)
vpdb pdb_source 0 pwl(0 0 100u {vdd} 150u {vdd} 150.002u 0 250u 0 250.002u {vdd})
rpd pd_source pd 1k
rpdb pdb_source pdb 1k

xdut vdd_dut 0 vdd_logic pd pdb ready
+ ibn_gmi ibp_gmi ibn_gmf ibp_gmf ibn_sum ibp_sum ibn_cm ibp_cm ibn_off ibp_dac cfia_bias

* receiving diodes, with an ammeter each
* The PMOS diodes hang on the measured supply, so its current holds all ten outputs.
vgmi_n ibn_gmi load_gmi_n 0
xload_gmi_n load_gmi_n load_gmi_n 0 0 sg13_hv_nmos w=4u l=2u
vgmf_n ibn_gmf load_gmf_n 0
xload_gmf_n load_gmf_n load_gmf_n 0 0 sg13_hv_nmos w=4u l=2u
vsum_n ibn_sum load_sum_n 0
xload_sum_n load_sum_n load_sum_n 0 0 sg13_hv_nmos w=4u l=2u
vcm_n ibn_cm load_cm_n 0
xload_cm_n load_cm_n load_cm_n 0 0 sg13_hv_nmos w=4u l=2u
voff_n ibn_off load_off_n 0
xload_off_n load_off_n load_off_n 0 0 sg13_hv_nmos w=4u l=2u

vgmi_p load_gmi_p ibp_gmi 0
xload_gmi_p load_gmi_p load_gmi_p vdd_dut vdd_dut sg13_hv_pmos w=12u l=2u
vgmf_p load_gmf_p ibp_gmf 0
xload_gmf_p load_gmf_p load_gmf_p vdd_dut vdd_dut sg13_hv_pmos w=12u l=2u
vsum_p load_sum_p ibp_sum 0
xload_sum_p load_sum_p load_sum_p vdd_dut vdd_dut sg13_hv_pmos w=12u l=2u
vcm_p load_cm_p ibp_cm 0
xload_cm_p load_cm_p load_cm_p vdd_dut vdd_dut sg13_hv_pmos w=12u l=2u
vdac_p load_dac_p ibp_dac 0
xload_dac_p load_dac_p load_dac_p vdd_dut vdd_dut sg13_hv_pmos w=12u l=2u

cready ready 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(vdd_logic) v(pd) v(ready) i(vsense) i(vgmi_n) i(vgmf_n) i(vsum_n) i(vcm_n) i(voff_n) i(vgmi_p) i(vgmf_p) i(vsum_p) i(vcm_p) i(vdac_p)
tran 10n 290u 0 20n

* output currents at the end of the first active phase
meas tran gmi_n avg i(vgmi_n) from=145u to=150u
meas tran gmf_n avg i(vgmf_n) from=145u to=150u
meas tran sum_n avg i(vsum_n) from=145u to=150u
meas tran cm_n avg i(vcm_n) from=145u to=150u
meas tran off_n avg i(voff_n) from=145u to=150u
meas tran gmi_p avg i(vgmi_p) from=145u to=150u
meas tran gmf_p avg i(vgmf_p) from=145u to=150u
meas tran sum_p avg i(vsum_p) from=145u to=150u
meas tran cm_p avg i(vcm_p) from=145u to=150u
meas tran dac_p avg i(vdac_p) from=145u to=150u
let ibn_gmi_ua = gmi_n*1e6
let ibn_gmf_ua = gmf_n*1e6
let ibn_sum_ua = sum_n*1e6
let ibn_cm_ua = cm_n*1e6
let ibn_off_ua = off_n*1e6
let ibp_gmi_ua = gmi_p*1e6
let ibp_gmf_ua = gmf_p*1e6
let ibp_sum_ua = sum_p*1e6
let ibp_cm_ua = cm_p*1e6
let ibp_dac_ua = dac_p*1e6
echo "ibn_gmi_ua = $&ibn_gmi_ua"
echo "ibn_gmf_ua = $&ibn_gmf_ua"
echo "ibn_sum_ua = $&ibn_sum_ua"
echo "ibn_cm_ua = $&ibn_cm_ua"
echo "ibn_off_ua = $&ibn_off_ua"
echo "ibp_gmi_ua = $&ibp_gmi_ua"
echo "ibp_gmf_ua = $&ibp_gmf_ua"
echo "ibp_sum_ua = $&ibp_sum_ua"
echo "ibp_cm_ua = $&ibp_cm_ua"
echo "ibp_dac_ua = $&ibp_dac_ua"

* supply current, active and after 100 us of power-down
meas tran active avg i(vsense) from=145u to=150u
meas tran powerdown avg i(vsense) from=240u to=250u
let iactive_ua = active*1e6
let ipd_na = powerdown*1e9
let ibias_ua = iactive_ua - ibn_gmi_ua - ibn_gmf_ua - ibn_sum_ua - ibn_cm_ua - ibn_off_ua - ibp_gmi_ua - ibp_gmf_ua - ibp_sum_ua - ibp_cm_ua - ibp_dac_ua
echo "iactive_ua = $&iactive_ua"
echo "ibias_ua = $&ibias_ua"
echo "ipd_na = $&ipd_na"

* start-up to 1% of the final current, after the ramp and after the release
let error_n = abs(i(vgmi_n)/gmi_n - 1)
let error_p = abs(i(vgmi_p)/gmi_p - 1)
let error = max(error_n, error_p)
let ramp_us = -1
meas tran ramp_settle when error=0.01 fall=last from=1u to=150u
if ramp_settle > 0
  let ramp_us = max(ramp_settle - 100u, 0)*1e6
end
let release_us = -1
meas tran release_settle when error=0.01 fall=last from=250u to=290u
if release_settle > 0
  let release_us = (release_settle - 250u)*1e6
end
let start_vdd = -1
let half_current = gmi_n/2
meas tran start_half when i(vgmi_n)=$&half_current rise=1
if start_half > 0
  meas tran start_supply find v(vdd) at=start_half
  let start_vdd = start_supply
end
echo "start_vdd = $&start_vdd"
let start_us = max(ramp_us, release_us)
echo "start_ramp_us = $&ramp_us"
echo "start_release_us = $&release_us"
echo "start_us = $&start_us"

* ready: supply at which it rises, and its edges around power-down
let half_logic = v(vdd_logic)[0]/2
let ready_vdd = -1
meas tran ready_rise when v(ready)=$&half_logic rise=1
if ready_rise > 0
  meas tran ready_supply find v(vdd) at=ready_rise
  let ready_vdd = ready_supply
end
echo "ready_vdd = $&ready_vdd"
let ready_off_ns = -1
meas tran ready_fall when v(ready)=$&half_logic fall=1 from=150u
if ready_fall > 0
  let ready_off_ns = (ready_fall - 150u)*1e9
end
echo "ready_off_ns = $&ready_off_ns"
let ready_on_us = -1
meas tran ready_again when v(ready)=$&half_logic rise=1 from=250u
if ready_again > 0
  let ready_on_us = (ready_again - 250u)*1e6
end
echo "ready_on_us = $&ready_on_us"
meas tran ready_early max v(ready) from=0 to=70u
echo "ready_early_v = $&ready_early"
meas tran ready_pd max v(ready) from=151u to=250u
echo "ready_pd_v = $&ready_pd"
.endc
.end
