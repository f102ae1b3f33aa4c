* CFIA readout amplifier: offset trim over all 512 codes, input switch in the trim position
.include bench/amp_static.sp
vpd pd 0 0
vcal cal 0 {vdd_logic}
vsig sig 0 0

* code bits from one swept level, at the logic supply
vcode code 0 256
bcode0 code0 0 v = {vdd_logic}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bcode1 code1 0 v = {vdd_logic}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bcode2 code2 0 v = {vdd_logic}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bcode3 code3 0 v = {vdd_logic}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bcode4 code4 0 v = {vdd_logic}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bcode5 code5 0 v = {vdd_logic}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bcode6 code6 0 v = {vdd_logic}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
bcode7 code7 0 v = {vdd_logic}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
bcode8 code8 0 v = {vdd_logic}*(floor((v(code)+0.25)/256) - 2*floor((v(code)+0.25)/512))

.dc vcode 0 511 1
.control
run
* input-referred, so raising the code reads as a positive input
let offset = (v(outp) - v(outn)) / 16
let steps = offset[1,511] - offset[0,510]
let upward = offset[511] - offset[256]
let downward = offset[256] - offset[0]
let range_mv = (upward + downward - abs(upward - downward)) / 2 * 1e3
let step_max_uv = vecmax(abs(steps)) * 1e6
let step_min_uv = vecmin(steps) * 1e6
print range_mv step_max_uv step_min_uv
.endc
.end
