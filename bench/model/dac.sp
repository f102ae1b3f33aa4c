* Trim DAC and offset transconductor with the folding nodes held: the draw at each bit alone
.include bench/model/supplies.sp

xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c0b c1b c2b c3b c4b c5b c6b c7b c8b
+ dacp dacn dac_bias ibp_dac pd pdb cal calb vdd 0 cfia_idac
xoffset fp fn dacp dacn dac_bias ibn_off pd 0 cfia_offset_gm
vfp fp 0 {op_fp}
vfn fn 0 {op_fn}

.option reltol=1e-7 abstol=1e-16 vntol=1e-10
.csparam supply={vdd}

.control
set num_threads=1


* code 0
alter vc8 dc = 0
alter vc8b dc = $&supply
op
let draw_code_0 = i(vfn) - i(vfp)
print draw_code_0

* code 0 as the search sees it, with the half-step cell on the output
alter vcal dc = $&supply
alter vcalb dc = 0
op
let draw_search_0 = i(vfn) - i(vfp)
print draw_search_0
alter vcal dc = 0
alter vcalb dc = $&supply

* each bit alone
alter vc0 dc = $&supply
alter vc0b dc = 0
op
let draw_bit_0 = i(vfn) - i(vfp)
print draw_bit_0

alter vc0 dc = 0
alter vc0b dc = $&supply
alter vc1 dc = $&supply
alter vc1b dc = 0
op
let draw_bit_1 = i(vfn) - i(vfp)
print draw_bit_1

alter vc1 dc = 0
alter vc1b dc = $&supply
alter vc2 dc = $&supply
alter vc2b dc = 0
op
let draw_bit_2 = i(vfn) - i(vfp)
print draw_bit_2

alter vc2 dc = 0
alter vc2b dc = $&supply
alter vc3 dc = $&supply
alter vc3b dc = 0
op
let draw_bit_3 = i(vfn) - i(vfp)
print draw_bit_3

alter vc3 dc = 0
alter vc3b dc = $&supply
alter vc4 dc = $&supply
alter vc4b dc = 0
op
let draw_bit_4 = i(vfn) - i(vfp)
print draw_bit_4

alter vc4 dc = 0
alter vc4b dc = $&supply
alter vc5 dc = $&supply
alter vc5b dc = 0
op
let draw_bit_5 = i(vfn) - i(vfp)
print draw_bit_5

alter vc5 dc = 0
alter vc5b dc = $&supply
alter vc6 dc = $&supply
alter vc6b dc = 0
op
let draw_bit_6 = i(vfn) - i(vfp)
print draw_bit_6

alter vc6 dc = 0
alter vc6b dc = $&supply
alter vc7 dc = $&supply
alter vc7b dc = 0
op
let draw_bit_7 = i(vfn) - i(vfp)
print draw_bit_7

alter vc7 dc = 0
alter vc7b dc = $&supply
alter vc8 dc = $&supply
alter vc8b dc = 0
op
let draw_bit_8 = i(vfn) - i(vfp)
print draw_bit_8

* code 511
alter vc0 dc = $&supply
alter vc0b dc = 0
alter vc1 dc = $&supply
alter vc1b dc = 0
alter vc2 dc = $&supply
alter vc2b dc = 0
alter vc3 dc = $&supply
alter vc3b dc = 0
alter vc4 dc = $&supply
alter vc4b dc = 0
alter vc5 dc = $&supply
alter vc5b dc = 0
alter vc6 dc = $&supply
alter vc6b dc = 0
alter vc7 dc = $&supply
alter vc7b dc = 0
op
let draw_code_511 = i(vfn) - i(vfp)
print draw_code_511
.endc
.end
