* CFIA readout amplifier: loop gains of the differential, common-mode and local loops
.include circuit/cfia.sp
.include bench/code_middle.sp

* The transient start of the operating point reads each source at time zero, so the supplies are pure DC.
vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd_logic}
vpd pd 0 0
vcal cal 0 0
vstrobe strobe 0 0

* bridge at rest
rbridge_tp vdd inp 350
rbridge_bp inp 0 350
rbridge_tn vdd inn 350
rbridge_bn inn 0 350

* the amplifier's own supply current, without the bridge's
vammeter vdd vdd_amp 0
xamp vdd_amp 0 vdd_logic inp inn outp outn pd cal strobe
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

* Local loops, double injection at the gates of M3 in the positive half of each transconductor
* The loop closes inside the drawn core, so cfia.loops_bench places vloop_in and iloop_in (Gm1)
* and vloop_fb and iloop_fb (Gm2) in its copy of the core's netlist. Each voltage source joins
* the local amplifier's output xgmN_g3p to the gates on xgmN_g3p_gate, fed by the current source.

* method marker
* A DC solve puts this isolated node at 1 V. The transient start leaves it near zero, because of
* its 1 s time constant.
vmethod method_source 0 dc 1
rmethod method_source method 1g
cmethod method 0 1

* operating-point probes
* Each probe is the pilot times a DC quantity, so its ac value is that quantity at the ac's own
* operating point. The pilot sits at 0 V and the probes drive only their own nodes.
vpilot pilot 0 dc 0 ac 1
bpoint_current point_current 0 v = i(vammeter) * v(pilot)
bpoint_common point_common 0 v = (v(outp) + v(outn)) / 2 * v(pilot)
bpoint_ready point_ready 0 v = v(ready) * v(pilot)
bpoint_method point_method 0 v = v(method) * v(pilot)
bpoint_latch point_latch 0 v = abs(v(xamp.xcomparator.decision) - v(xamp.xcomparator.decision_b)) * v(pilot)

.csparam supply = {vdd}
.csparam logic_supply = {vdd_logic}

.control
set num_threads=1

save outp outn returnp returnn cmc cmc_sum vbreakc#branch
save xamp.xcore.xgm1_g3p xamp.xcore.xgm1_g3p_gate v.xamp.xcore.vloop_in#branch
save xamp.xcore.xgm2_g3p xamp.xcore.xgm2_g3p_gate v.xamp.xcore.vloop_fb#branch
save point_current point_common point_ready point_method point_latch

* differential loop, ordinary start, then the transient start alone
* Every ac solves its own point. Source stepping can converge with the comparator's SR latch
* balanced at mid-supply (852 uA at ff_hot), so a first point outside the windows is solved once
* more by the transient start alone, and the later runs go the way that found the first point.
* The time is an odd multiple of the ramp, so that ngspice's source factor ends at 1, and the
* step is the ac bench's, 40 ns at the hot corner and 30 ns elsewhere.
set start_step = 30n
if $temp > 50
  set start_step = 40n
end
foreach ordinary 1 0
  optran $ordinary $ordinary $ordinary $start_step 30u 10u
  alter @vbreakp[acmag] = 0.5
  alter @vbreakn[acmag] = 0.5
  alter @vbreakn[acphase] = 180
  ac dec 40 100 100meg

  let op_current_ua = real(point_current[0]) * 1e6
  let op_common_v = real(point_common[0])
  let op_ready_v = real(point_ready[0])
  let op_latch_v = abs(real(point_latch[0]))
  let op_transient = real(point_method[0]) lt 0.5
  let off = 0
  if not (op_current_ua >= 200 and op_current_ua <= 650)
    echo "point off: supply current $&op_current_ua uA, outside 200 to 650 uA"
    let off = 1
  end
  if not (op_common_v >= 0.7 and op_common_v <= 1.8)
    echo "point off: output common mode $&op_common_v V, outside 0.7 to 1.8 V"
    let off = 1
  end
  if not (op_ready_v >= 0.9 * logic_supply and op_ready_v <= 1.05 * logic_supply)
    echo "point off: ready at $&op_ready_v V, not at the logic supply"
    let off = 1
  end
  if not (op_latch_v >= supply / 2)
    echo "point off: comparator decision nodes $&op_latch_v V apart, under half the supply"
    let off = 1
  end
  if off = 0
    break
  end
  if op_transient or ($ordinary = 0)
    echo "refused: the transient start missed the running point"
    quit 1
  end
  echo "ordinary point refused, solving again by the transient start alone"

  * a refused solve's device states would steer the transient start, so the circuit is rebuilt
  reset
end
if op_transient
  optran 0 0 0 $start_step 30u 10u
end
set curplottitle = main
set main = $curplot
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
set curplottitle = cm_voltage
set cm_voltage = $curplot
let ratio_v = -v(cmc) / v(cmc_sum)

* current run: the driver's current is the one through vbreakc, from cmc to cmc_sum
alter @vbreakc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 40 100 100meg
set curplottitle = cm_current
set cm_current = $curplot
let driver = -i(vbreakc)
let ratio_i = -driver / (driver + 1)
let ratio_v = {$cm_voltage}.ratio_v
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac cm_crossover when magnitude=0 fall=1
meas ac phase_cm find phase at=$&cm_crossover
let pm_cm_deg = 180 + phase_cm
let cm_crossover_khz = cm_crossover / 1e3
print pm_cm_deg cm_crossover_khz

* input transconductor's local loop, voltage run
alter @iinjectc[acmag] = 0
alter @v.xamp.xcore.vloop_in[acmag] = 1
ac dec 10 100k 1g
set curplottitle = in_voltage
set in_voltage = $curplot
let ratio_v = -v(xamp.xcore.xgm1_g3p) / v(xamp.xcore.xgm1_g3p_gate)

* current run
alter @v.xamp.xcore.vloop_in[acmag] = 0
alter @i.xamp.xcore.iloop_in[acmag] = 1
ac dec 10 100k 1g
set curplottitle = in_current
set in_current = $curplot
let driver = -i(v.xamp.xcore.vloop_in)
let ratio_i = -driver / (driver + 1)
let ratio_v = {$in_voltage}.ratio_v
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac in_crossover when magnitude=0 fall=1
meas ac phase_in find phase at=$&in_crossover
let pm_gm_in_deg = 180 + phase_in
let gm_in_crossover_mhz = in_crossover / 1e6
print pm_gm_in_deg gm_in_crossover_mhz

* feedback transconductor's local loop, voltage run
alter @i.xamp.xcore.iloop_in[acmag] = 0
alter @v.xamp.xcore.vloop_fb[acmag] = 1
ac dec 10 100k 1g
set curplottitle = fb_voltage
set fb_voltage = $curplot
let ratio_v = -v(xamp.xcore.xgm2_g3p) / v(xamp.xcore.xgm2_g3p_gate)

* current run
alter @v.xamp.xcore.vloop_fb[acmag] = 0
alter @i.xamp.xcore.iloop_fb[acmag] = 1
ac dec 10 100k 1g
set curplottitle = fb_current
set fb_current = $curplot
let driver = -i(v.xamp.xcore.vloop_fb)
let ratio_i = -driver / (driver + 1)
let ratio_v = {$fb_voltage}.ratio_v
let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
let magnitude = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi
meas ac fb_crossover when magnitude=0 fall=1
meas ac phase_fb find phase at=$&fb_crossover
let pm_gm_fb_deg = 180 + phase_fb
let gm_fb_crossover_mhz = fb_crossover / 1e6
print pm_gm_fb_deg gm_fb_crossover_mhz

* operating point of every run: supply current (uA), output common mode, ready, method marker, latch
foreach run $main $cm_voltage $cm_current $in_voltage $in_current $fb_voltage $fb_current
  setplot $run
  let op_current_ua = real(point_current[0]) * 1e6
  let op_common_v = real(point_common[0])
  let op_ready_v = real(point_ready[0])
  let op_method_v = real(point_method[0])
  let op_latch_v = real(point_latch[0])
  echo "point $curplottitle $&op_current_ua $&op_common_v $&op_ready_v $&op_method_v $&op_latch_v"
end
print supply logic_supply
rusage all
.endc
.end
