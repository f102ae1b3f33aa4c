* CFIA readout amplifier: closed-loop bandwidth, 10 pF on each output
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 dc 0 ac 1

.ac dec 40 100 100meg
.control
* ngspice falls back to a transient operating point when gmin and source stepping fail; with zero
* step and time that fallback is off, so a failed .op aborts and the run refuses.
optran 1 1 1 0 0 0
* A failed operating point, or one in the all-off state,
* would give a dead amplifier's figures. The run stops there instead.
let current = 0
op
let current = i(vammeter)
if current < 100u
  echo "refused: the operating point failed or is the all-off state"
  quit 1
end
run
let gain = vdb(outp, outn)
let low = gain[0]
let corner = low - 3
meas ac bw when gain=$&corner fall=1
let bw_khz = bw / 1e3
let gain_db = low
print bw_khz gain_db
.endc
.end
