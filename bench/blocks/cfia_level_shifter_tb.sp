cfia_level_shifter block bench

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vlow vdd_low 0 0.9
vsense vdd vdd_dut 0

* logic input, 2 ns edges
vin in 0 pulse(0 {vdd_logic} 200n 2n 2n 400n 1u)
vin_low in_low 0 pulse(0 0.9 200n 2n 2n 400n 1u)

xdut in out outb vdd_dut vdd_logic 0 cfia_level_shifter
xlow in_low out_low outb_low vdd vdd_low 0 cfia_level_shifter

* switch gate loads
cout out 0 50f
coutb outb 0 50f
cout_low out_low 0 50f
coutb_low outb_low 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(in) v(out) v(outb) v(in_low) v(out_low) v(outb_low) v(vdd) v(vdd_logic) i(vsense)
tran 0.1n 1.2u
let logic = v(vdd_logic)[0]
let half_logic = logic/2
let half = v(vdd)[0]/2
meas tran delay_rise trig v(in) val=$&half_logic rise=1 targ v(out) val=$&half rise=1
meas tran delay_fall trig v(in) val=$&half_logic fall=1 targ v(out) val=$&half fall=1
meas tran delay_rise_b trig v(in) val=$&half_logic rise=1 targ v(outb) val=$&half fall=1
meas tran delay_fall_b trig v(in) val=$&half_logic fall=1 targ v(outb) val=$&half rise=1
meas tran delay_rise_low trig v(in_low) val=0.45 rise=1 targ v(out_low) val=$&half rise=1
meas tran delay_fall_low trig v(in_low) val=0.45 fall=1 targ v(out_low) val=$&half fall=1
meas tran static_high avg i(vsense) from=500n to=590n
meas tran static_low avg i(vsense) from=1.1u to=1.19u
meas tran out_high min v(out) from=500n to=590n
meas tran outb_low max v(outb) from=500n to=590n

let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let delay_rise_b_ns = delay_rise_b*1e9
let delay_fall_b_ns = delay_fall_b*1e9
let delay_rise_low_ns = delay_rise_low*1e9
let delay_fall_low_ns = delay_fall_low*1e9
let static_na = max(abs(static_high), abs(static_low))*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_b_ns = $&delay_rise_b_ns"
echo "delay_fall_b_ns = $&delay_fall_b_ns"
echo "delay_rise_low_ns = $&delay_rise_low_ns"
echo "delay_fall_low_ns = $&delay_fall_low_ns"
echo "static_na = $&static_na"
echo "out_high_v = $&out_high"
echo "outb_low_v = $&outb_low"
.endc
.end
