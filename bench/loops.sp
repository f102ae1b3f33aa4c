* CFIA readout amplifier: loop gains of the differential, common-mode and local loops
* The blocks are wired as in circuit/cfia.sp, with the logic held static. The differential and common-mode
* loops are broken at high-impedance gates by 0 V sources that carry the injected signal.

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vpd pd_hv 0 0
vpdb pdb_hv 0 {vdd}
vcal cal_hv 0 0
vcalb calb_hv 0 {vdd}
vstrobe strobe_hv 0 0

* middle code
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

* bridge at rest
rbridge_tp vdd inp 350
rbridge_bp inp 0 350
rbridge_tn vdd inn 350
rbridge_bn inn 0 350

xbias vdd 0 vdd_logic pd_hv pdb_hv ready ibn_gmi ibp_gmi ibn_gmf ibp_gmf
+ ibn_sum ibp_sum ibn_cm ibp_cm ibn_off ibp_dac cfia_bias
xswitch inp inn gp gn cal_hv calb_hv vdd 0 cfia_cal_switch
xcore gp gn returnp returnn fp fn vdd 0 ibn_gmi ibp_gmi ibn_gmf ibp_gmf cfia_core
xsumming fp fn outp outn cmc_return vdd 0 ibn_sum ibp_sum pd_hv pdb_hv cfia_summing
xcmfb outp outn cmc vdd 0 ibn_cm ibp_cm pd_hv pdb_hv cfia_cmfb
xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c0b c1b c2b c3b c4b c5b c6b c7b c8b
+ dacp dacn dac_bias ibp_dac pd_hv pdb_hv cal_hv calb_hv vdd 0 cfia_idac
xoffset fp fn dacp dacn dac_bias ibn_off pd_hv 0 cfia_offset_gm
xcomparator outp outn strobe_hv comp vdd vdd_logic 0 cfia_comparator

* loop breaks
vbreakp returnp outp dc 0 ac 0
vbreakn returnn outn dc 0 ac 0
vbreakc cmc_return cmc dc 0 ac 0

cloadp outp 0 10p
cloadn outn 0 10p
ccomp comp 0 5f

* Local loops cannot be cut inside the transconductor, so each loop gain comes from Blackman's formula
* at its source node, T = Z(M3 gate held) / Z(loop free) - 1. The hold is a stiff source at the
* operating point, switched onto M3's gate through a resistor.
iprobe_in 0 xcore.s1p dc 0 ac 0
iprobe_fb 0 xcore.s2p dc 0 ac 0
rhold_in xcore.xgm1.g3p hold_in 1e15
rhold_fb xcore.xgm2.g3p hold_fb 1e15
vhold_in hold_in 0 dc 0
vhold_fb hold_fb 0 dc 0

* Gm2's gates held too, so the main loop stays open around its local loop
rgate_p returnp gate_p 1e15
rgate_n returnn gate_n 1e15
vgate_p gate_p 0 dc 0
vgate_n gate_n 0 dc 0

.control
* differential loop, injected in antiphase at Gm2's gates
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
alter @vbreakn[acphase] = 180
ac dec 40 100 100meg
let loop = -(v(outp) - v(outn)) / (v(returnp) - v(returnn))
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac crossover when magnitude=0 fall=1
meas ac phase_main find phase at=$&crossover
meas ac gain_30k find magnitude at=30k
let pm_main_deg = 180 + phase_main
let crossover_khz = crossover / 1e3
let loop_30k_db = gain_30k
print pm_main_deg crossover_khz loop_30k_db

* common-mode loop, broken at the summing stage's common-mode sinks
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @vbreakc[acmag] = 1
ac dec 40 100 100meg
let loop = -v(cmc) / v(cmc_return)
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac cm_crossover when magnitude=0 fall=1
meas ac phase_cm find phase at=$&cm_crossover
let pm_cm_deg = 180 + phase_cm
let cm_crossover_khz = cm_crossover / 1e3
print pm_cm_deg cm_crossover_khz

* local loops at the operating point
alter @vbreakc[acmag] = 0
op
let gate_in = v(xcore.xgm1.g3p)
let gate_fb = v(xcore.xgm2.g3p)
let hold_p = v(returnp)
let hold_n = v(returnn)
alter vhold_in dc = gate_in
alter vhold_fb dc = gate_fb
alter vgate_p dc = hold_p
alter vgate_n dc = hold_n

alter @iprobe_in[acmag] = 1
ac dec 20 1k 1g
let free = v(xcore.s1p)
set free_plot = "$curplot"
alter rhold_in = 1e-3
ac dec 20 1k 1g
let loop = v(xcore.s1p) / {$free_plot}.free - 1
alter rhold_in = 1e15
alter @iprobe_in[acmag] = 0
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac in_crossover when magnitude=0 fall=1
meas ac phase_in find phase at=$&in_crossover
let pm_gm_in_deg = 180 + phase_in
let gm_in_crossover_mhz = in_crossover / 1e6
print pm_gm_in_deg gm_in_crossover_mhz

alter rgate_p = 1e-3
alter rgate_n = 1e-3
alter @iprobe_fb[acmag] = 1
ac dec 20 1k 1g
let free = v(xcore.s2p)
set free_plot = "$curplot"
alter rhold_fb = 1e-3
ac dec 20 1k 1g
let loop = v(xcore.s2p) / {$free_plot}.free - 1
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac fb_crossover when magnitude=0 fall=1
meas ac phase_fb find phase at=$&fb_crossover
let pm_gm_fb_deg = 180 + phase_fb
let gm_fb_crossover_mhz = fb_crossover / 1e6
print pm_gm_fb_deg gm_fb_crossover_mhz
.endc
.end
