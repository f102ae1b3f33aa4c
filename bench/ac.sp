* CFIA readout amplifier: closed-loop bandwidth, 10 pF on each output
.include bench/amp_op.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 dc 0 ac 1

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
bpoint_latch point_latch 0 v = (v(xdut.xamp.xcomparator.decision) - v(xdut.xamp.xcomparator.decision_b)) * v(pilot)
bpoint_method point_method 0 v = v(method) * v(pilot)

.csparam supply = {vdd}
.csparam logic_supply = {vdd_logic}

.control
set num_threads=1

* ordinary start, then the transient start alone
* Source stepping can converge with the comparator's SR latch balanced at mid-supply (852 uA at
* ff_hot), so a point outside the windows is solved once more by the transient start alone.
* ngspice leaves its source factor at 0.5 * (1 - cos(pi * time / ramp)) after the transient start,
* so the time must be an odd multiple of the ramp or every later solve sees scaled supplies.
* The transient start blows up to nan within its first steps at some corners, and which ones
* changes with the step and with the netlist. Over 20 to 60 ns no step landed at all three corners
* with the Kelvin-strapped core: 30 ns lands at tt and ss_cold, 40 ns at tt and ff_hot, so the hot
* corner takes 40 ns.
set start_step = 30n
if $temp > 50
  set start_step = 40n
end
foreach ordinary 1 0
  optran $ordinary $ordinary $ordinary $start_step 30u 10u
  ac dec 40 100 100meg

  * operating point of this ac
  let op_current_ua = real(point_current[0]) * 1e6
  let op_common_v = real(point_common[0])
  let op_ready_v = real(point_ready[0])
  let op_latch_v = abs(real(point_latch[0]))
  let op_transient = real(point_method[0]) lt 0.5

  * The windows reject the all-off point (under 1 uA), outputs held near ground, and a balanced
  * SR latch, whose decision nodes sit together near mid-supply. They are written so that a nan
  * from a failed solve falls outside them.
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

  * The refused solve's device states would steer the next transient start, which then stopped
  * at ff_hot where a fresh one lands, so the circuit is rebuilt first.
  reset
end

print op_current_ua op_common_v op_ready_v op_latch_v op_transient

let gain = vdb(outp, outn)
let low = gain[0]
let corner = low - 3
meas ac bw when gain=$&corner fall=1
let bw_khz = bw / 1e3
let gain_db = low
print bw_khz gain_db
rusage all
.endc
.end
