* CFIA readout amplifier: DC transfer, output swing and headroom from a slow input ramp
* The input ramps at 5 mV/us, which delays the output by a constant 13 mV and leaves the gain and the
* incremental gain alone. It rests at zero while the supply ramps, because at ss_cold a start-up
* straight into a -150 mV overload stopped the transient with a time step too small, in the circuit
* before the DAC drain loads and the present summing sinks.
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 pwl(0 0 10u 0 15u -150m 75u 150m)

.tran 0.1u 75u 0 0.1u uic
.control
set wr_singlescale
set wr_vecnames
save outp outn inp inn vdd_amp xdut.xamp.fp xdut.xamp.fn xdut.xamp.xcore.s2p xdut.xamp.xcore.s2n
+ xdut.xamp.xcore.xgm2_d1p xdut.xamp.xcore.xgm2_d1n
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata dc.txt vin vout

* output common mode at zero input, against vdd/3
let common = (v(outp) + v(outn)) / 2
meas tran zero_at when vin=0 rise=1 from=15u
meas tran common_zero find common at=$&zero_at
meas tran supply find v(vdd_amp) at=$&zero_at
let ocm_error_mv = (common_zero - supply / 3) * 1e3

* headroom at 0.6 V a side, both signs
let m3_p = v(xdut.xamp.fn) - v(xdut.xamp.xcore.s2p)
let m3_n = v(xdut.xamp.fp) - v(xdut.xamp.xcore.s2n)
let fold_p = v(vdd_amp) - v(xdut.xamp.fp)
let fold_n = v(vdd_amp) - v(xdut.xamp.fn)
let input_p = v(xdut.xamp.xcore.s2p) - v(xdut.xamp.xcore.xgm2_d1p)
let input_n = v(xdut.xamp.xcore.s2n) - v(xdut.xamp.xcore.xgm2_d1n)

* An amplifier that never reaches 0.6 V a side prints no headroom, and its swing row says why.
let high_at = -1
let low_at = -1
meas tran high_at when vout=1.2 rise=1 from=15u
meas tran low_at when vout=-1.2 rise=1 from=15u
print ocm_error_mv
let reached = (high_at gt 0) * (low_at gt 0)
if reached > 0
  let m3_vsd_min = 10
  let fold_vsd_min = 10
  let input_vsd_min = 10
  foreach at $&high_at $&low_at
    meas tran a find m3_p at=$at
    meas tran b find m3_n at=$at
    let low = (a + b - abs(a - b)) / 2
    let m3_vsd_min = (m3_vsd_min + low - abs(m3_vsd_min - low)) / 2
    meas tran a find fold_p at=$at
    meas tran b find fold_n at=$at
    let low = (a + b - abs(a - b)) / 2
    let fold_vsd_min = (fold_vsd_min + low - abs(fold_vsd_min - low)) / 2
    meas tran a find input_p at=$at
    meas tran b find input_n at=$at
    let low = (a + b - abs(a - b)) / 2
    let input_vsd_min = (input_vsd_min + low - abs(input_vsd_min - low)) / 2
  end
  print m3_vsd_min fold_vsd_min input_vsd_min
end
.endc
.end
