* Signal path in closed loop at the middle code: the operating point that the other decks hold
.include bench/model/supplies.sp

* bridge at half the supply through its 175 ohm arms
vbridge bridge 0 {vdd/2}
rarmp bridge inp 175
rarmn bridge inn 175

xcore inp inn outp outn fp fn vdd 0 ibn_gmi ibp_gmi ibn_gmf ibp_gmf cfia_core
xsum fp fn outp outn cmc vdd 0 ibn_sum ibp_sum pd pdb cfia_summing
xcmfb outp outn cmc vdd 0 ibn_cm ibp_cm pd pdb cfia_cmfb
xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c0b c1b c2b c3b c4b c5b c6b c7b c8b
+ dacp dacn dac_bias ibp_dac pd pdb cal calb vdd 0 cfia_idac
xoffset fp fn dacp dacn dac_bias ibn_off pd 0 cfia_offset_gm
cloadp outp 0 10p
cloadn outn 0 10p

.nodeset v(outp)={vdd/3} v(outn)={vdd/3} v(fp)={vdd-0.3} v(fn)={vdd-0.3}
.nodeset v(xsum.xp)=0.75 v(xsum.xn)=0.75 v(cmc)=0.7

.control
set num_threads=1
op
let op_fp = v(fp)
let op_fn = v(fn)
let op_cm_out = (v(outp) + v(outn)) / 2
let op_vd_out = v(outp) - v(outn)
let op_cm_in = (v(inp) + v(inn)) / 2
print op_fp op_fn op_cm_out op_vd_out op_cm_in
.endc
.end
