Offset transconductor and trim DAC

.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0

* folding nodes held by the summing stage
vfp fp 0 2.8
vfn fn 0 2.8

* bias currents, proportional to absolute temperature, zero in power-down
bibn 0 ibn_off i = 5u*(temper+273.15)/300.15*(1 - v(pd)/v(vdd))
bibp ibp_dac 0 i = 5u*(temper+273.15)/300.15*(1 - v(pd)/v(vdd))

vpd pd 0 pwl(0 0 20u 0 20.002u {vdd} 40u {vdd} 40.002u 0)
bpdb pdb 0 v = v(vdd) - v(pd)

* search position, half-step cell on outn
vcal cal 0 {vdd}
vcalb calb 0 0

* code bits from one swept level
vcode code 0 256
bcode0 code0 0 v = v(vdd)*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bcode1 code1 0 v = v(vdd)*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bcode2 code2 0 v = v(vdd)*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bcode3 code3 0 v = v(vdd)*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bcode4 code4 0 v = v(vdd)*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bcode5 code5 0 v = v(vdd)*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bcode6 code6 0 v = v(vdd)*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
bcode7 code7 0 v = v(vdd)*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
bcode8 code8 0 v = v(vdd)*(floor((v(code)+0.25)/256) - 2*floor((v(code)+0.25)/512))
bcode0b code0b 0 v = v(vdd) - v(code0)
bcode1b code1b 0 v = v(vdd) - v(code1)
bcode2b code2b 0 v = v(vdd) - v(code2)
bcode3b code3b 0 v = v(vdd) - v(code3)
bcode4b code4b 0 v = v(vdd) - v(code4)
bcode5b code5b 0 v = v(vdd) - v(code5)
bcode6b code6b 0 v = v(vdd) - v(code6)
bcode7b code7b 0 v = v(vdd) - v(code7)
bcode8b code8b 0 v = v(vdd) - v(code8)

xdac code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code0b code1b code2b code3b code4b code5b code6b code7b code8b
+ dacp dacn bias ibp_dac pd pdb cal calb vdd vss cfia_idac
xgm fp fn dacp dacn bias ibn_off pd vss cfia_offset_gm

* input-referred offset through R1 = 10 kohm: half the differential draw times R1
boffset offset 0 v = (i(vfn) - i(vfp))/2*1e4

.control
set num_threads=1
save offset i(vfp) i(vfn) i(vvdd)

* every code as an operating point
dc vcode 0 511 1
let step = (v(offset)[1,511] - v(offset)[0,510])*1e6
let step_max = vecmax(step)
let step_min = vecmin(step)
let top = v(offset)[511]*1e3
let bottom = -v(offset)[0]*1e3
let range = (top + bottom)/2 - abs(top - bottom)/2
let zero = v(offset)[256]*1e6
let draw_fp = -i(vfp)[256]*1e6
let draw_fn = -i(vfn)[256]*1e6
echo "range_mv = $&range"
echo "top_mv = $&top"
echo "bottom_mv = $&bottom"
echo "step_max_uv = $&step_max"
echo "step_min_uv = $&step_min"
echo "zero_uv = $&zero"
echo "draw_fp_ua = $&draw_fp"
echo "draw_fn_ua = $&draw_fn"

* supply current active and in power-down, then wake at code 384
alter vcode dc=384
tran 20n 80u
meas tran ivdd avg i(vvdd) from=15u to=20u
meas tran ipd avg i(vvdd) from=35u to=40u
meas tran ifp_pd avg i(vfp) from=35u to=40u
meas tran final avg v(offset) from=75u to=80u
let iactive = -ivdd*1e6
let ipower_down = -ipd*1e9
let fold_pd = -ifp_pd*1e9
echo "ivdd_ua = $&iactive"
echo "ipd_na = $&ipower_down"
echo "ifp_pd_na = $&fold_pd"

* wake: last time the offset is more than 50 uV from its final value
let late = (abs(v(offset) - final) gt 50u)*(time gt 40u)*time
let wake = (vecmax(late) - 40u)*1e6
echo "wake_us = $&wake"
.endc

.end
