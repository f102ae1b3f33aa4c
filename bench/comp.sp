* StrongARM comparator: input-referred offset from a slow ramp, strobed at 1 MHz

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* amplifier outputs near VOCM, ramping 0.1 mV a strobe
vcm cm 0 {vdd/3}
vramp ramp 0 pwl(0 -20m 400u 20m)
esp sp cm ramp 0 0.5
esn sn cm ramp 0 -0.5
rsp sp inp 200
rsn sn inn 200
cinp inp 0 10p
cinn inn 0 10p

* strobe through its level shifter
vclock clock 0 pulse(0 {vdd_logic} 1u 2n 2n 498n 1u)
xshift clock clk clkb vdd vdd_logic 0 cfia_level_shifter
xdut inp inn clk out vdd vdd_logic 0 cfia_comparator
cout out 0 5f

.tran 10n 402u
.control
* the latch's fast edge stalls gear in some mismatch draws
option method=trap vntol=1e-5 abstol=1e-10
run
let half = v(vdd_logic)[0] / 2
meas tran flip when v(out)=$&half rise=1 td=2u
* the decision was taken at the strobe before the flip
let strobe = 1e-6 * floor(flip / 1e-6)
let offset_mv = (-20e-3 + 40e-3 * strobe / 400e-6) * 1e3
print offset_mv
.endc
.end
