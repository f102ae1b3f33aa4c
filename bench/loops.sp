* CFIA readout amplifier: loop gains of the differential, common-mode and local loops
.include circuit/cfia.sp
.include bench/code_middle.sp

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vpd pd 0 0
vcal cal 0 0
vstrobe strobe 0 0

* bridge at rest
rbridge_tp vdd inp 350
rbridge_bp inp 0 350
rbridge_tn vdd inn 350
rbridge_bn inn 0 350

xamp vdd 0 vdd_logic inp inn outp outn pd cal strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 comp ready returnp returnn cmc cmc_sum cfia_amp

cloadp outp 0 10p
cloadn outn 0 10p
ccomp comp 0 5f
cready ready 0 5f

* differential loop, broken at Gm2's gates
vbreakp returnp outp dc 0 ac 0
vbreakn returnn outn dc 0 ac 0

* common-mode loop, double injection at the summing stage's common-mode input
* The CMFB drives cmc from a diode of about 20 kohm into large sink gates, so a voltage
* injection alone would read a few degrees off. Middlebrook's voltage and current runs
* together take both impedances into account.
vbreakc cmc_sum cmc dc 0 ac 0
iinjectc 0 cmc_sum dc 0 ac 0

* local loops
* Each loop gain comes from Blackman's formula at its source node, T = Z(M3 gate held) / Z(loop free) - 1,
* because the loop cannot be cut inside the transconductor. A gate is held by a 1 F capacitor to
* ground, which leaves the operating point alone and grounds the gate from 1 kHz up.
iprobe_in 0 xamp.xcore.s1p dc 0 ac 0
iprobe_fb 0 xamp.xcore.s2p dc 0 ac 0
chold_in xamp.xcore.xgm1_g3p 0 1e-18
chold_fb xamp.xcore.xgm2_g3p 0 1e-18

* Gm2's gates held too, so the main loop stays open around its local loop
cgate_p returnp 0 1e-18
cgate_n returnn 0 1e-18

.control
* ngspice falls back to a transient operating point when gmin and source stepping fail; with zero
* step and time that fallback is off, so a failed .op aborts and the run refuses.
optran 1 1 1 0 0 0
set num_threads=1

* A failed operating point, or one in the all-off state,
* would give a dead amplifier's loop gains. The run stops there instead.
let common = 0
op
let common = (v(outp) + v(outn)) / 2
if common < 0.5
  echo "refused: the operating point failed or is the all-off state"
  quit 1
end
save outp outn returnp returnn cmc cmc_sum vbreakc#branch xamp.xcore.s1p xamp.xcore.s2p

* differential loop, injected in antiphase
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

* main loop against frequency for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_main.txt magnitude phase

* common-mode loop, voltage run
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @vbreakc[acmag] = 1
ac dec 40 100 100meg
let ratio_v = -v(cmc) / v(cmc_sum)
set voltage_plot = "$curplot"

* current run: the driver's current is the one through vbreakc, from cmc to cmc_sum
alter @vbreakc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 40 100 100meg
let driver = -i(vbreakc)
let ratio_i = -driver / (driver + 1)
let ratio_v = {$voltage_plot}.ratio_v
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac cm_crossover when magnitude=0 fall=1
meas ac phase_cm find phase at=$&cm_crossover
let pm_cm_deg = 180 + phase_cm
let cm_crossover_khz = cm_crossover / 1e3
print pm_cm_deg cm_crossover_khz

* local loops
alter @iinjectc[acmag] = 0
alter @iprobe_in[acmag] = 1
ac dec 20 1k 1g
let free = v(xamp.xcore.s1p)
set free_plot = "$curplot"
alter chold_in = 1
ac dec 20 1k 1g
let loop = v(xamp.xcore.s1p) / {$free_plot}.free - 1
alter chold_in = 1e-18
alter @iprobe_in[acmag] = 0
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac in_crossover when magnitude=0 fall=1
meas ac phase_in find phase at=$&in_crossover
let pm_gm_in_deg = 180 + phase_in
let gm_in_crossover_mhz = in_crossover / 1e6
print pm_gm_in_deg gm_in_crossover_mhz

alter cgate_p = 1
alter cgate_n = 1
alter @iprobe_fb[acmag] = 1
ac dec 20 1k 1g
let free = v(xamp.xcore.s2p)
set free_plot = "$curplot"
alter chold_fb = 1
ac dec 20 1k 1g
let loop = v(xamp.xcore.s2p) / {$free_plot}.free - 1
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac fb_crossover when magnitude=0 fall=1
meas ac phase_fb find phase at=$&fb_crossover
let pm_gm_fb_deg = 180 + phase_fb
let gm_fb_crossover_mhz = fb_crossover / 1e6
print pm_gm_fb_deg gm_fb_crossover_mhz
.endc
.end
