* CFIA readout amplifier: supply-up, offset search by the logic, power-down, wake-up on +60 mV

.include circuit/cfia.sp

vsupply vdd 0 pwl(0 0 5u {vdd})
vlogic vdd_logic 0 pwl(0 0 5u {vdd_logic})

* bridge, balanced until it steps to +60 mV during power-down
rbridge_tp vdd bp 350
rbridge_bp bp 0 350
rbridge_tn vdd bn 350
rbridge_bn bn 0 350
vsig sig 0 pwl(0 0 80u 0 80.1u 60m)
esp inp bp sig 0 0.5
esn inn bn sig 0 -0.5

* node side: clock, power-on reset, power-down request
vclk clk 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
vreset rst_n 0 pwl(0 0 8u 0 8.002u {vdd_logic})
vrequest pd_request 0 pwl(0 0 75u 0 75.002u {vdd_logic} 90u {vdd_logic} 90.002u 0)

* offset-search RTL in Icarus
.model to_logic adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1n fall_delay=1n)
.model from_logic dac_bridge(out_low=0 out_high={vdd_logic} t_rise=2n t_fall=2n)
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cfia_trim_sar.vvp"]
ainputs [clk rst_n pd_request ready comp] [d_clk d_rst_n d_request d_ready d_comp] to_logic
asar [d_clk d_rst_n d_request d_ready d_comp]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_cal d_strobe d_pd d_done] trim_sar
aoutputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_cal d_strobe d_pd d_done]
+ [l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_code7 l_code8 l_cal l_strobe l_pd done] from_logic

* logic drivers into the amplifier's pins
rcode0 l_code0 code0 500
rcode1 l_code1 code1 500
rcode2 l_code2 code2 500
rcode3 l_code3 code3 500
rcode4 l_code4 code4 500
rcode5 l_code5 code5 500
rcode6 l_code6 code6 500
rcode7 l_code7 code7 500
rcode8 l_code8 code8 500
rcal l_cal cal 500
rstrobe l_strobe strobe 500
rpd l_pd pd 500

xdut vdd 0 vdd_logic inp inn outp outn pd cal strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 comp ready cfia

cloadp outp 0 10p
cloadn outn 0 10p
ccomp comp 0 5f
cready ready 0 5f

.tran 50n 106u 0 50n
.control
set wr_singlescale
set wr_vecnames
run
let half = v(vdd_logic)[length(v(vdd_logic)) - 1] / 2

* search ended, first strobe seen
meas tran done_us when v(done)=$&half rise=1
meas tran strobe_first when v(strobe)=$&half rise=1
let before_strobe = strobe_first - 100n

* offset with the input shorted at the middle code, then after trim with the bridge balanced
let vout = v(outp) - v(outn)
meas tran out_pre find vout at=$&before_strobe
meas tran out_trimmed avg vout from=73u to=75u
let offset_pre_uv = out_pre / 16 * 1e6
let offset_uv = abs(out_trimmed) / 16 * 1e6

* code bits before power-down against after wake-up
let code_lost = 0
let index = 0
while index < 9
  meas tran held find v(l_code$&index) at=74u
  meas tran woken find v(l_code$&index) at=105.9u
  let code_lost = code_lost + abs(floor(held / (2 * half) + 0.5) - floor(woken / (2 * half) + 0.5))
  let index = index + 1
end

let done_us = done_us * 1e6
print done_us offset_pre_uv offset_uv code_lost

let vin = v(inp) - v(inn)
let pd = v(pd)
wrdata burst.txt vout vin pd
.endc
.end
