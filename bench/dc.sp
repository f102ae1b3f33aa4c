* CFIA readout amplifier: DC transfer and output swing from a slow input ramp
* A ramp of 1 mV/us lets the output lag by a constant 3 mV, which moves neither the gain nor the
* incremental gain, and a transient avoids the operating point that latches make ambiguous.
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 pwl(0 -150m 20u -150m 320u 150m)

.tran 0.2u 320u 0 0.2u
.control
set wr_singlescale
set wr_vecnames
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata dc.txt vin vout
.endc
.end
