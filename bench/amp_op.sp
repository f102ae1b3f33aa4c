* Amplifier between a 350 ohm bridge and 10 pF loads, logic held static, pure DC supplies
* The deck defines vsig, the differential input, from node sig to ground.

* Operating-point benches: ngspice's transient operating point reads each source at time zero, so
* the supplies carry no PWL. The transient start ramps them itself (optran's ramp time).
vsupply vdd 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd_logic}

.include bench/amp_rig.sp
