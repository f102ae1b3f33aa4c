* CFIA readout amplifier: offset search on a 1 ms supply ramp, reset released at 1.3 V
* The logic supply is valid from vdd = 1.3 V, long before the amplifier can trim, so the search waits
* for ready and may run below the 3.0 V floor. We record where it ran and what it found.

.include bench/burst_rig.sp

.param ramp=1m
.param reset_at={ramp * 1.3 / vdd}
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {reset_at} {vdd_logic})
vsig sig 0 0

* node side: reset at 1.3 V, no power-down request
* The clock starts 5 us before the reset release, since each edge costs time steps over the 400 us of
* ramp before it. It must run during reset: rst_n is low from time zero and never falls, so the RTL's
* registers take their reset values only at a clock edge.
vclk clk 0 pulse(0 {vdd_logic} {reset_at - 5u} 2n 2n 498n 1u)
vreset rst_n 0 pwl(0 0 {reset_at} 0 {reset_at + 2n} {vdd_logic})
vrequest pd_request 0 0

.option klu
.tran 100n 1.03m 0 100n
.control
set num_threads=1
save v(outp) v(outn) v(done) v(ready) v(strobe) v(vdd) v(vdd_logic) i(vsupply)
+ v(xdut.xamp.c0) v(xdut.xamp.c1) v(xdut.xamp.c2) v(xdut.xamp.c3) v(xdut.xamp.c4) v(xdut.xamp.c5) v(xdut.xamp.c6) v(xdut.xamp.c7) v(xdut.xamp.c8)
run

* A failed meas keeps its old value, so every figure below depends on these checks.
let failed = 0
let reached = time[length(time) - 1]
if reached < 1.02999e-3
  echo "slow ramp: the transient stopped at $&reached s"
  let failed = 1
end
let half = v(vdd_logic)[length(time) - 1] / 2
let ready_at = -1
let strobe_at = -1
let done_at = -1
meas tran ready_at when v(ready)=$&half rise=1
meas tran strobe_at when v(strobe)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
if ready_at < 0
  echo "slow ramp: ready never rose"
  let failed = 1
end
if strobe_at < 0
  echo "slow ramp: no strobe"
  let failed = 1
end
if done_at < 0
  echo "slow ramp: the search never ended"
  let failed = 1
end
if done_at > 1.015e-3
  echo "slow ramp: the search ended after the trimmed offset is read"
  let failed = 1
end

* supply at ready, at the first strobe and at done
let vdd_ready = -1
let vdd_strobe = -1
let vdd_done = -1
meas tran vdd_ready find v(vdd) at=$&ready_at
meas tran vdd_strobe find v(vdd) at=$&strobe_at
meas tran vdd_done find v(vdd) at=$&done_at

* offset and amplifier current once the supply has stood at its final value for 20 us
* The bridge draws vdd/350 ohm, which is taken out of the supply current.
let vout = v(outp) - v(outn)
let supply_ua = 1e6 * (-i(vsupply) - v(vdd) / 350)
let out_trimmed = 1
let supply_final = -1
let amp_current = -1
meas tran out_trimmed avg vout from=1.02m to=1.03m
meas tran supply_final avg v(vdd) from=1.02m to=1.03m
meas tran amp_current avg supply_ua from=1.02m to=1.03m

* code on the DAC side at the end
let code = 0
let index = 0
while index < 9
  let bit = -1
  meas tran bit find v(xdut.xamp.c$&index) at=1.029m
  let level = bit / supply_final
  if (level gt 0.2) * (level lt 0.8) + (level lt -0.1) > 0
    echo "slow ramp: code bit $&index sits between the rails"
    let failed = 1
  end
  let code = code + (level gt 0.5) * 2 ^ index
  let index = index + 1
end

if failed > 0
  echo "slow ramp: no figures"
else
  let ready_us = ready_at * 1e6
  let strobe_us = strobe_at * 1e6
  let done_us = done_at * 1e6
  let strobe_after_ready = strobe_at gt ready_at
  let offset_uv = abs(out_trimmed) / 16 * 1e6
  let final_supply_v = supply_final
  let amp_current_ua = amp_current
  print ready_us vdd_ready strobe_us vdd_strobe done_us vdd_done strobe_after_ready code offset_uv
  print final_supply_v amp_current_ua
end
rusage all
.endc
.end
