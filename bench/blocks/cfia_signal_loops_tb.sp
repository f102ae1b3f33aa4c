* cfia signal path, main and common-mode loop gains

vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}

* bridge at rest
vcm cmin 0 {vdd/2}
rsp cmin inp 175
rsn cmin inn 175

* loops broken at the feedback gates and at the sink gates, both high impedance
xswitch inp inn gp gn cal calb vdd 0 cfia_cal_switch
xcore gp gn returnp returnn fp fn vdd 0 ibn_in ibp_in ibn_fb ibp_fb cfia_core
xsum fp fn outp outn cmc_sum vdd 0 ibn_sum ibp_sum pd pdb cfia_summing
xcmfb outp outn cmc vdd 0 ibn_cm ibp_cm pd pdb cfia_cmfb
vbreakp returnp outp dc 0 ac 0
vbreakn returnn outn dc 0 ac 0
vbreakc cmc_sum cmc dc 0 ac 0
cloadp outp 0 10p
cloadn outn 0 10p

* tails of the offset pair, 10 uA from each folding node
ioffp fp 0 10u
ioffn fn 0 10u

* local loops, probed through the flattened inner nodes
* The loop cannot be cut inside the cell, so each local loop gain comes from Blackman's
* formula at the source node: T = Z(M3 gate held)/Z(loop free) - 1. The hold is a stiff
* source at the operating point on M3's gate, switched in through a resistor.
iprobe_gm1 0 xcore.s1p dc 0 ac 0
iprobe_gm2 0 xcore.s2p dc 0 ac 0
rhold_gm1 xcore.xgm1.g3p hold_gm1 1e15
rhold_gm2 xcore.xgm2.g3p hold_gm2 1e15
vhold_gm1 hold_gm1 0 dc 0
vhold_gm2 hold_gm2 0 dc 0
* Gm2's gates held at their operating point, so the main loop stays open
rgate_p returnp gate_p 1e15
rgate_n returnn gate_n 1e15
vgate_p gate_p 0 dc 0
vgate_n gate_n 0 dc 0

* bias currents
iin vdd ibn_in 5u
ifb vdd ibn_fb 5u
isum vdd ibn_sum 5u
icm vdd ibn_cm 5u
iin_p ibp_in 0 5u
ifb_p ibp_fb 0 5u
isum_p ibp_sum 0 5u
icm_p ibp_cm 0 5u

.nodeset v(outp)=1.1 v(outn)=1.1 v(fp)=3.0 v(fn)=3.0 v(xsum.xp)=0.75 v(xsum.xn)=0.75
.nodeset v(xcore.s1p)=2.3 v(xcore.s1n)=2.3 v(xcore.s2p)=1.75 v(xcore.s2n)=1.75 v(cmc)=0.7
.option method=gear reltol=1e-4

.control
set num_threads=1

* differential loop
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
alter @vbreakn[acphase] = 180
ac dec 40 100 100meg
let loop = -(v(outp) - v(outn))/(v(returnp) - v(returnn))
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac crossover_hz when magnitude=0 fall=1
meas ac phase_cross find phase at=crossover_hz
meas ac gain_30k find magnitude at=30k
let pm_main_deg = 180 + phase_cross
let crossover_khz = crossover_hz/1e3
echo "pm_main_deg = $&pm_main_deg"
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_30k_db = $&gain_30k"

* common-mode loop
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @vbreakc[acmag] = 1
ac dec 40 100 100meg
let loop = -v(cmc)/v(cmc_sum)
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac cm_crossover_hz when magnitude=0 fall=1
meas ac cm_phase_cross find phase at=cm_crossover_hz
let pm_cm_deg = 180 + cm_phase_cross
let cm_crossover_khz = cm_crossover_hz/1e3
let cm_gain_dc_db = magnitude[0]
let phase_start = phase[0]
echo "cm_phase_start = $&phase_start"
echo "pm_cm_deg = $&pm_cm_deg"
echo "cm_crossover_khz = $&cm_crossover_khz"
echo "cm_loop_gain_dc_db = $&cm_gain_dc_db"

* local loops of Gm1 and Gm2
alter @vbreakc[acmag] = 0
op
let gate1 = v(xcore.xgm1.g3p)
let gate2 = v(xcore.xgm2.g3p)
let outp_op = v(returnp)
let outn_op = v(returnn)
alter vhold_gm1 dc = gate1
alter vhold_gm2 dc = gate2
alter vgate_p dc = outp_op
alter vgate_n dc = outn_op

alter @iprobe_gm1[acmag] = 1
ac dec 20 1k 1g
let free = v(xcore.s1p)
set free_plot = "$curplot"
alter rhold_gm1 = 1e-3
ac dec 20 1k 1g
let loop = v(xcore.s1p)/{$free_plot}.free - 1
alter rhold_gm1 = 1e15
alter @iprobe_gm1[acmag] = 0
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac gm1_crossover_hz when magnitude=0 fall=1
meas ac gm1_phase find phase at=gm1_crossover_hz
let pm_gm1_deg = 180 + gm1_phase
let gm1_crossover_mhz = gm1_crossover_hz/1e6
let gm1_gain_low_db = magnitude[0]
echo "pm_gm1_deg = $&pm_gm1_deg"
echo "gm1_crossover_mhz = $&gm1_crossover_mhz"
echo "gm1_loop_gain_low_db = $&gm1_gain_low_db"

alter rgate_p = 1e-3
alter rgate_n = 1e-3
alter @iprobe_gm2[acmag] = 1
ac dec 20 1k 1g
let free = v(xcore.s2p)
set free_plot = "$curplot"
alter rhold_gm2 = 1e-3
ac dec 20 1k 1g
let loop = v(xcore.s2p)/{$free_plot}.free - 1
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac gm2_crossover_hz when magnitude=0 fall=1
meas ac gm2_phase find phase at=gm2_crossover_hz
let pm_gm2_deg = 180 + gm2_phase
let gm2_crossover_mhz = gm2_crossover_hz/1e6
let gm2_gain_low_db = magnitude[0]
echo "pm_gm2_deg = $&pm_gm2_deg"
echo "gm2_crossover_mhz = $&gm2_crossover_mhz"
echo "gm2_loop_gain_low_db = $&gm2_gain_low_db"
.endc
.end
