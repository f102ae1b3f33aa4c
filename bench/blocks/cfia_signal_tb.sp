* cfia signal path, closed loop with ideal bias currents

* supplies, one per block to split the currents
vsup vdd 0 dc {vdd} pwl(0 {vdd})
vcore vdd_core 0 dc {vdd} pwl(0 {vdd})
vsum vdd_sum 0 dc {vdd} pwl(0 {vdd})
vcmfb vdd_cmfb 0 dc {vdd} pwl(0 {vdd})
vbias vdd_bias 0 dc {vdd} pwl(0 {vdd})
vpd pd 0 pwl(0 0)
vpdb pdb 0 dc {vdd} pwl(0 {vdd})
vcal cal 0 0
vcalb calb 0 dc {vdd} pwl(0 {vdd})

* bridge, 175 ohm a side around vdd/2
vcm cmin 0 {vdd/2}
vdp sdc cmin dc 0 ac 0.5
vsine ssin sdc sin(0 0 10k)
vstep sigp ssin pwl(0 0)
esn sign cmin cmin sigp 1
rsp sigp inp 175
rsn sign inn 175

* signal path
xswitch inp inn gp gn cal calb vdd 0 cfia_cal_switch
xcore gp gn outp outn fp fn vdd_core 0 ibn_in ibp_in ibn_fb ibp_fb cfia_core
xsum fp fn outp outn cmc vdd_sum 0 ibn_sum ibp_sum pd pdb cfia_summing
xcmfb outp outn cmc vdd_cmfb 0 ibn_cm ibp_cm pd pdb cfia_cmfb
cloadp outp 0 10p
cloadn outn 0 10p

* tails of the offset pair, 10 uA from each folding node
ioffp fp 0 pwl(0 10u)
ioffn fn 0 pwl(0 10u)

* outputs pushed to the rail during a restart
ipushp vdd_bias outp pwl(0 0)
ipushn vdd_bias outn pwl(0 0)

* bias currents
iin vdd_bias ibn_in pwl(0 5u)
ifb vdd_bias ibn_fb pwl(0 5u)
isum vdd_bias ibn_sum pwl(0 5u)
icm vdd_bias ibn_cm pwl(0 5u)
iin_p ibp_in 0 pwl(0 5u)
ifb_p ibp_fb 0 pwl(0 5u)
isum_p ibp_sum 0 pwl(0 5u)
icm_p ibp_cm 0 pwl(0 5u)

.nodeset v(outp)=1.1 v(outn)=1.1 v(fp)=3.0 v(fn)=3.0 v(xsum.xp)=0.75 v(xsum.xn)=0.75
.nodeset v(xcore.s1p)=2.3 v(xcore.s1n)=2.3 v(xcore.s2p)=1.75 v(xcore.s2n)=1.75 v(cmc)=0.7
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)
let half = supply/2

* operating points
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
let vsd_fold = supply - v(fp)
echo "vsd_fold = $&vsd_fold"
let vdsat_fold = abs(@n.xsum.xmfp.nsg13_hv_pmos[vdss])
echo "vdsat_fold = $&vdsat_fold"
let id_fold_ua = 1e6*abs(@n.xsum.xmfp.nsg13_hv_pmos[ids])
echo "id_fold_ua = $&id_fold_ua"
let vsd_m3_in = v(fp) - v(xcore.s1p)
echo "vsd_m3_in = $&vsd_m3_in"
let vsd_m3_fb = v(fn) - v(xcore.s2p)
echo "vsd_m3_fb = $&vsd_m3_fb"
let vdsat_m3_fb = abs(@n.xcore.xgm2.xm3p.nsg13_hv_pmos[vdss])
echo "vdsat_m3_fb = $&vdsat_m3_fb"
let id_m3_fb_ua = 1e6*abs(@n.xcore.xgm2.xm3p.nsg13_hv_pmos[ids])
echo "id_m3_fb_ua = $&id_m3_fb_ua"
let vsg_m1_fb = v(xcore.s2p) - v(outp)
echo "vsg_m1_fb = $&vsg_m1_fb"
let vsd_m1_fb = v(xcore.s2p) - v(xcore.xgm2.d1p)
echo "vsd_m1_fb = $&vsd_m1_fb"
let id_m1_fb_ua = 1e6*abs(@n.xcore.xgm2.xm1p.nsg13_hv_pmos[ids])
echo "id_m1_fb_ua = $&id_m1_fb_ua"
let gmid_m1_fb = @n.xcore.xgm2.xm1p.nsg13_hv_pmos[gm]/abs(@n.xcore.xgm2.xm1p.nsg13_hv_pmos[ids])
echo "gmid_m1_fb = $&gmid_m1_fb"
let vsg_m1_in = v(xcore.s1p) - v(gp)
echo "vsg_m1_in = $&vsg_m1_in"
let summing_node = v(xsum.xp)
echo "summing_node = $&summing_node"
let vd1_m1_fb = v(xcore.xgm2.d1p)
echo "vd1_m1_fb = $&vd1_m1_fb"
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(xcmfb.vocm))
echo "cm_error_mv = $&cm_error_mv"

* gain and swing from a dc sweep, vdp is half the differential input
dc vdp -0.06 0.06 0.0005
let vout = v(outp) - v(outn)
let gain = (vout[180] - vout[60])/0.12
echo "gain = $&gain"
let slope = deriv(vout)/2
let centre = slope[120]
let inside = abs(slope/centre - 1) lt 0.01
let top = 120
while top lt 240
  if inside[top+1] eq 0
    break
  end
  let top = top + 1
end
let bottom = 120
while bottom gt 0
  if inside[bottom-1] eq 0
    break
  end
  let bottom = bottom - 1
end
let swing_vpp = vout[top] - vout[bottom]
echo "swing_vpp = $&swing_vpp"
let outp_top = v(outp)[top]
echo "swing_outp_top = $&outp_top"

* closed-loop bandwidth
ac dec 20 1k 100meg
let response = db(v(outp) - v(outn))
let lowband = response[0]
meas ac bw_hz when response=lowband-3 fall=1
let bw_khz = bw_hz/1e3
echo "bw_khz = $&bw_khz"

* THD at 10 kHz, 150 mVpp differential, one period to settle and two measured
alter @vsine[sin] = [ 0 0.0375 10k ]
tran 20n 300u 100u 20n
linearize v(outp) v(outn)
let points = length(time) - 1
let window = time[0,points-1]
let vout = v(outp)[0,points-1] - v(outn)[0,points-1]
let omega = 2*pi*10k
let harmonic = 1
let power = 0
while harmonic lt 10
  let re = mean(vout*cos(harmonic*omega*window))
  let im = mean(vout*sin(harmonic*omega*window))
  let amplitude = 2*sqrt(re*re + im*im)
  if harmonic eq 1
    let fundamental = amplitude
  else
    let power = power + amplitude*amplitude
  end
  let harmonic = harmonic + 1
end
let thd_db = 20*log10(sqrt(power)/fundamental)
echo "thd_db = $&thd_db"
let out_amplitude = fundamental
echo "thd_out_amplitude = $&out_amplitude"
alter @vsine[sin] = [ 0 0 10k ]

* +-150 mV overload steps and release
let overload = 0.075
alter @vstep[pwl] = [ 0 0 1u 0 1.002u $&overload 6u $&overload 6.002u 0 11u 0 11.002u -$&overload 16u -$&overload 16.002u 0 ]
tran 5n 21u 0 20n
let vout = v(outp) - v(outn)
meas tran step_high find vout at=5.9u
meas tran release_high find vout at=10.9u
meas tran step_low find vout at=15.9u
meas tran release_low find vout at=20.9u
echo "step_high = $&step_high"
echo "step_low = $&step_low"
let release_mv = 1e3*abs(release_high)
if abs(release_low) gt abs(release_high)
  let release_mv = 1e3*abs(release_low)
end
echo "release_mv = $&release_mv"
meas tran overload_outp_max max v(outp)
echo "overload_outp_max = $&overload_outp_max"
alter @vstep[pwl] = [ 0 0 ]

* wake-up, bias from zero and pd falling at 1 us, +60 mV input
let supply = v(vdd)[0]
set supply_value = "$&supply"
let input = 0.03
alter @vdp[dc] = $&input
alter @vpd[pwl] = [ 0 $&supply 1u $&supply 1.002u 0 ]
alter @vpdb[pwl] = [ 0 0 1u 0 1.002u $&supply ]
alter @iin[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @ifb[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @isum[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @icm[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @iin_p[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @ifb_p[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @isum_p[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @icm_p[pwl] = [ 0 0 1u 0 1.002u 5u ]
alter @ioffp[pwl] = [ 0 0 1u 0 1.002u 10u ]
alter @ioffn[pwl] = [ 0 0 1u 0 1.002u 10u ]
tran 5n 21u 0 20n
let vout = v(outp) - v(outn)
let final = vout[length(vout)-1]
echo "wake_final = $&final"
set final_value = "$&final"
let band = 0.001*abs(final)
let outside = abs(vout - final) gt band
let index = vector(length(vout))
let last = vecmax(outside*index)
let wake_us = 1e6*(time[last] - 1u)
echo "wake_us = $&wake_us"

* currents from vdd, power-down then active
meas tran ipd_core avg i(vcore) from=0.5u to=0.9u
meas tran ipd_sum avg i(vsum) from=0.5u to=0.9u
meas tran ipd_cmfb avg i(vcmfb) from=0.5u to=0.9u
meas tran ion_core avg i(vcore) from=19u to=21u
meas tran ion_sum avg i(vsum) from=19u to=21u
meas tran ion_cmfb avg i(vcmfb) from=19u to=21u
let i_core_ua = -1e6*ion_core
let i_summing_ua = -1e6*ion_sum
let i_cmfb_ua = -1e6*ion_cmfb
let i_active_ua = i_core_ua + i_summing_ua + i_cmfb_ua
let i_pd_na = -1e9*(ipd_core + ipd_sum + ipd_cmfb)
echo "i_core_ua = $&i_core_ua"
echo "i_summing_ua = $&i_summing_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "i_active_ua = $&i_active_ua"
echo "i_pd_na = $&i_pd_na"

* bias restart with pd low, all nodes from zero
alter @vpd[pwl] = [ 0 0 ]
alter @vpdb[pwl] = [ 0 $supply_value ]
tran 10n 30u 0 20n uic
let vout = v(outp) - v(outn)
let restart_error_mv = 1e3*(vout[length(vout)-1] - $final_value)
echo "restart_error_mv = $&restart_error_mv"

* the same with the outputs pushed to the rail until 5 us
alter @ipushp[pwl] = [ 0 200u 5u 200u 5.01u 0 ]
alter @ipushn[pwl] = [ 0 200u 5u 200u 5.01u 0 ]
tran 10n 30u 0 20n uic
let vout = v(outp) - v(outn)
let parked_error_mv = 1e3*(vout[length(vout)-1] - $final_value)
echo "parked_error_mv = $&parked_error_mv"
alter @ipushp[pwl] = [ 0 0 ]
alter @ipushn[pwl] = [ 0 0 ]

* supply ramp from zero in 20 us with the bias following and pd low
alter @vsup[pwl] = [ 0 0 20u $supply_value ]
alter @vcore[pwl] = [ 0 0 20u $supply_value ]
alter @vsum[pwl] = [ 0 0 20u $supply_value ]
alter @vcmfb[pwl] = [ 0 0 20u $supply_value ]
alter @vbias[pwl] = [ 0 0 20u $supply_value ]
alter @vcalb[pwl] = [ 0 0 20u $supply_value ]
alter @vpd[pwl] = [ 0 0 ]
alter @vpdb[pwl] = [ 0 0 20u $supply_value ]
foreach source iin ifb isum icm iin_p ifb_p isum_p icm_p
  alter @$source[pwl] = [ 0 0 20u 5u ]
end
alter @ioffp[pwl] = [ 0 0 20u 10u ]
alter @ioffn[pwl] = [ 0 0 20u 10u ]
tran 10n 50u 0 20n uic
let vout = v(outp) - v(outn)
let supply_up_error_mv = 1e3*(vout[length(vout)-1] - $final_value)
echo "supply_up_error_mv = $&supply_up_error_mv"
.endc
.end
