* CFIA readout amplifier: DC transfer and output swing
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 0

.dc vsig -150m 150m 1m
.control
set wr_singlescale
set wr_vecnames
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata dc.txt vin vout
.endc
.end
