* CFIA readout amplifier: offset trim over all 512 codes, input switch in the trim position
* The code climbs one step every 1 us after the amplifier has settled, and each code's output is read
* 0.1 us before the next step.
.include bench/amp_static.sp
vpd pd 0 0
vcal cal 0 {vdd_logic}
vsig sig 0 0

* binary count from 20 us, one step every 1 us, bits at the logic supply with 2 ns edges
vcode0 code0 0 pulse(0 {vdd_logic} 21u 2n 2n {1u - 2n} 2u)
vcode1 code1 0 pulse(0 {vdd_logic} 22u 2n 2n {2u - 2n} 4u)
vcode2 code2 0 pulse(0 {vdd_logic} 24u 2n 2n {4u - 2n} 8u)
vcode3 code3 0 pulse(0 {vdd_logic} 28u 2n 2n {8u - 2n} 16u)
vcode4 code4 0 pulse(0 {vdd_logic} 36u 2n 2n {16u - 2n} 32u)
vcode5 code5 0 pulse(0 {vdd_logic} 52u 2n 2n {32u - 2n} 64u)
vcode6 code6 0 pulse(0 {vdd_logic} 84u 2n 2n {64u - 2n} 128u)
vcode7 code7 0 pulse(0 {vdd_logic} 148u 2n 2n {128u - 2n} 256u)
vcode8 code8 0 pulse(0 {vdd_logic} 276u 2n 2n {256u - 2n} 512u)

.tran 0.1u 532.5u 0 0.1u uic
.control
save outp outn
run

* A transient that stopped early would leave the last samples stale, so it gives no figure.
let reached = time[length(time) - 1]
if reached < 532.4e-6
  echo "trim: refused, the transient stopped at $&reached s"
  quit 1
end

* one sample per code, 0.1 us before the next step
let read = 20.9e-6 + 1e-6 * vector(512)
let vout = v(outp) - v(outn)
let offset = vector(512)
let index = 0
while index < 512
  let at = read[index]
  meas tran sample find vout at=$&at
  let offset[index] = sample / 16
  let index = index + 1
end

* input-referred, so raising the code reads as a positive input
let steps = offset[1,511] - offset[0,510]
let upward = offset[511] - offset[256]
let downward = offset[256] - offset[0]
let range_mv = (upward + downward - abs(upward - downward)) / 2 * 1e3
let step_max_uv = vecmax(abs(steps)) * 1e6
let step_min_uv = vecmin(steps) * 1e6
print range_mv step_max_uv step_min_uv

* offset against code for the datasheet, in a plot of its own so the code is the scale
set trim_plot = "$curplot"
setplot new
let code = vector(512)
let offset = {$trim_plot}.offset
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.txt offset
.endc
.end
