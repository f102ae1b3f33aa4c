* CFIA readout amplifier: supply current awake, then in power-down
.include bench/amp_static.sp
.include bench/code_middle.sp
vsig sig 0 0
vpd pd 0 pwl(0 0 40u 0 40.002u {vdd_logic})
vcal cal 0 0

* averages only, so the step may grow to 100 ns (the 20 ns print step would otherwise cap it)
.tran 20n 150u 0 100n uic
.control
run
meas tran iactive avg i(vammeter) from=30u to=40u
meas tran ipd avg i(vammeter) from=140u to=150u
let iactive_ua = iactive * 1e6
let ipd_na = ipd * 1e9
print iactive_ua ipd_na
.endc
.end
