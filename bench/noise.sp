* CFIA readout amplifier: input-referred noise from .noise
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

* operating-point readers
* After a noise analysis the node voltages hold small-signal values, while a diode's stored
* voltage is still the one of the operating point. Each reader is a reverse-biased diode across
* a copy of one DC quantity, so its vd is minus that quantity.
bread_current read_current 0 v = i(vammeter) * 1k
bread_common read_common 0 v = (v(outp) + v(outn)) / 2
bread_ready read_ready 0 v = v(ready)
bread_latch read_latch 0 v = abs(v(xdut.xamp.xcomparator.decision) - v(xdut.xamp.xcomparator.decision_b))
bread_method read_method 0 v = v(method)
dread_current 0 read_current reader
dread_common 0 read_common reader
dread_ready 0 read_ready reader
dread_latch 0 read_latch reader
dread_method 0 read_method reader
.model reader d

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
  noise v(outp, outn) vsig lin 2 1k 2k

  * operating point of this noise analysis
  let op_current_ua = -@dread_current[vd] * 1e3
  let op_common_v = -@dread_common[vd]
  let op_ready_v = -@dread_ready[vd]
  let op_latch_v = -@dread_latch[vd]
  let op_transient = -@dread_method[vd] lt 0.5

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

* The 1 kHz point is read by index, because ngspice refuses meas on the noise plot. The
* spectrum is the plot made just before the integrated one.
setplot previous
if abs(frequency[0] - 1k) > 1
  echo "noise point is not at 1 kHz"
  quit 1
end
let density = inoise_spectrum[0]
let vn_nv = density * 1e9

* The kit gives a fully-on HV switch negative thermal noise, so a total that is not
* positive (negative or nan) fails the run rather than reading low.
if density > 0
  print vn_nv
else
  echo "input-referred noise is not positive"
  quit 1
end
rusage all
.endc
.end
