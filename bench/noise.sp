* CFIA readout amplifier: input-referred noise from .noise
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 dc 0 ac 1

* The 1 kHz point is read by index, because ngspice refuses meas on the noise plot.
.noise v(outp, outn) vsig lin 2 1k 2k
.control
* ngspice falls back to a transient operating point when gmin and source stepping fail; with zero
* step and time that fallback is off, so a failed .op aborts and the run refuses.
optran 1 1 1 0 0 0
set num_threads=1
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
setplot noise1
if abs(frequency[0] - 1k) > 1
  echo "noise point is not at 1 kHz"
  quit 1
end
let density = inoise_spectrum[0]
let vn_nv = density * 1e9

* The kit gives a fully-on HV switch negative thermal noise, so a total that is not
* positive (negative or nan) fails the run rather than reading low.
if density > 0
  print vn_nv
else
  echo "input-referred noise is not positive"
  quit 1
end
.endc
.end
