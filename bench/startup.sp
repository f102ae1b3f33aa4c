* CFIA readout amplifier: bias start-up on a slow supply ramp and on power-down release
.include bench/amp_static.sp
.include bench/code_middle.sp
vsig sig 0 0
vcal cal 0 0
vpd pd 0 pwl(0 0 150u 0 150.002u {vdd_logic} 200u {vdd_logic} 200.002u 0)

* the step may grow to 200 ns between events (the 50 ns print step would otherwise cap it)
.tran 50n 250u 0 200n uic
.control
alterparam supply_ramp=100u
reset

* one bias output, as the summing stage's reference diode carries it
save vdd pd @n.xdut.xamp.xsumming.xmbn.nsg13_hv_nmos[ids]
run
let ibias = @n.xdut.xamp.xsumming.xmbn.nsg13_hv_nmos[ids]
meas tran settled find ibias at=149u
meas tran woken find ibias at=249u
let ramp_error = abs(ibias - settled) - 0.01 * settled
let wake_error = abs(ibias - woken) - 0.01 * woken

* time past the end of the ramp, and past power-down release
meas tran ramp_entry when ramp_error=0 cross=last from=1u to=149u
meas tran wake_entry when wake_error=0 cross=last from=200u to=249u
let ramp_us = (ramp_entry - 100e-6) * 1e6
let wake_us = (wake_entry - 200e-6) * 1e6
let start_us = (ramp_us + wake_us + abs(ramp_us - wake_us)) / 2
let start_us = (start_us + abs(start_us)) / 2
print ramp_us wake_us start_us
.endc
.end
