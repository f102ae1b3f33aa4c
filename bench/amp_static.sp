* Amplifier between a 350 ohm bridge and 10 pF loads, logic held static, supplies ramped from zero
* The deck defines vsig, the differential input, from node sig to ground.
* Transients run with uic from zero supply, so they follow the ramp as the chip powers up and start
* no operating point. Operating-point benches take bench/amp_op.sp instead, since ngspice's transient
* start reads the PWL at time zero and would see no supply.
.param supply_ramp=5u
vsupply vdd 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 {supply_ramp} {vdd_logic})

.include bench/amp_rig.sp
