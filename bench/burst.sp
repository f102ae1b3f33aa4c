* CFIA readout amplifier: supply-up, offset search by the logic, two power-downs, wake-up on +60 mV

.include bench/burst_rig.sp

vsupply vdd 0 pwl(0 0 5u {vdd})
vlogic vdd_logic 0 pwl(0 0 5u {vdd_logic})

* bridge balanced until it steps to +60 mV during the second power-down
vsig sig 0 pwl(0 0 111u 0 111.1u 60m)

* node side: clock, power-on reset, power-down requests
* The first wake is read with the bridge balanced, the second with the step.
vclk clk 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
vreset rst_n 0 pwl(0 0 8u 0 8.002u {vdd_logic})
vrequest pd_request 0 pwl(0 0 80u 0 80.002u {vdd_logic} 90u {vdd_logic} 90.002u 0
+ 106u 0 106.002u {vdd_logic} 121u {vdd_logic} 121.002u 0)

* KLU factors the matrix of the extracted core three times faster than the default solver here
* (burst at ss_cold: 199 s against 636 s, same figures).
.option klu
.tran 100n 151u 0 100n
.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices, which cost the burst half as many
* steps again. 7 is what every other transient of the project runs with.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(pd) v(done) v(strobe) v(vdd) v(vdd_logic)
+ v(xdut.xamp.c0) v(xdut.xamp.c1) v(xdut.xamp.c2) v(xdut.xamp.c3) v(xdut.xamp.c4) v(xdut.xamp.c5) v(xdut.xamp.c6) v(xdut.xamp.c7) v(xdut.xamp.c8)
run

* A failed meas keeps its old value, so every figure below depends on these checks.
let failed = 0
let reached = time[length(time) - 1]
if reached < 150.99e-6
  echo "burst: the transient stopped at $&reached s"
  let failed = 1
end
let half = v(vdd_logic)[length(time) - 1] / 2
let done_us = -1
let strobe_first = -1
meas tran done_us when v(done)=$&half rise=1
meas tran strobe_first when v(strobe)=$&half rise=1
if done_us < 0
  echo "burst: the offset search never ended"
  let failed = 1
end
if done_us > 74e-6
  echo "burst: the offset search ended after the trimmed offset is read"
  let failed = 1
end
if strobe_first < 0
  echo "burst: no strobe"
  let failed = 1
end

* offset with the input shorted at the middle code, after trim, and after a wake with the bridge balanced
let vout = v(outp) - v(outn)
let before_strobe = strobe_first - 100n
let out_pre = 1
let out_trimmed = 1
let out_woken = 1
meas tran out_pre find vout at=$&before_strobe
meas tran out_trimmed avg vout from=78u to=80u
meas tran out_woken avg vout from=104u to=106u
let offset_pre_uv = out_pre / 16 * 1e6
let offset_trim_uv = abs(out_trimmed) / 16 * 1e6
let offset_wake_uv = abs(out_woken) / 16 * 1e6
let offset_uv = (offset_trim_uv gt offset_wake_uv) * offset_trim_uv + (offset_trim_uv le offset_wake_uv) * offset_wake_uv

* the DAC's own bits before the first power-down, after each wake
* A bit counts as lost when it changed or sits between the rails.
let code_lost = 0
let index = 0
while index < 9
  let held = -1
  let early = -1
  let late = -1
  meas tran held find v(xdut.xamp.c$&index) at=79u
  meas tran early find v(xdut.xamp.c$&index) at=104u
  meas tran late find v(xdut.xamp.c$&index) at=150.9u
  let supply = v(vdd)[length(time) - 1]
  let level_held = held / supply
  let level_early = early / supply
  let level_late = late / supply
  let unread = (level_held lt -0.1) + (level_early lt -0.1) + (level_late lt -0.1)
  if unread > 0
    echo "burst: code bit $&index not read"
    let failed = 1
  end
  let between = (level_held gt 0.2) * (level_held lt 0.8) + (level_early gt 0.2) * (level_early lt 0.8)
  let between = between + (level_late gt 0.2) * (level_late lt 0.8)
  let changed = abs((level_early gt 0.5) - (level_held gt 0.5)) + abs((level_late gt 0.5) - (level_held gt 0.5))
  let code_lost = code_lost + (between gt 0) + changed
  let index = index + 1
end

if failed > 0
  echo "burst: no figures"
else
  let done_us = done_us * 1e6
  print done_us offset_pre_uv offset_trim_uv offset_wake_uv offset_uv code_lost
end

let vin = v(inp) - v(inn)
let pd = v(pd)
wrdata burst.txt vout vin pd
.endc
.end
