* CFIA readout amplifier: input-referred noise from .noise
.include bench/amp_static.sp
.include bench/code_middle.sp
vpd pd 0 0
vcal cal 0 0
vsig sig 0 dc 0 ac 1

.noise v(outp, outn) vsig dec 20 100 100k
.control
run
setplot noise1
meas noise density find inoise_spectrum at=1k
let vn_nv = density * 1e9
print vn_nv
.endc
.end
