* Transconductors of the core with the folding nodes held at the loop's operating point
.include bench/model/supplies.sp

* input pair around the bridge's common mode, feedback pair around the outputs'
vcm_in cm_in 0 {op_cm_in}
vd_in d_in 0 dc 0 ac 1 sin(0 {amplitude} {frequency})
ein_p inp cm_in d_in 0 0.5
ein_n inn cm_in d_in 0 -0.5
vcm_out cm_out 0 {op_cm_out}
vd_out d_out 0 dc 0 sin({op_vd_out} {16 * amplitude} {frequency})
eout_p outp cm_out d_out 0 0.5
eout_n outn cm_out d_out 0 -0.5

vfp fp 0 {op_fp}
vfn fn 0 {op_fn}
xcore inp inn outp outn fp fn vdd 0 ibn_gmi ibp_gmi ibn_gmf ibp_gmf cfia_core

* one unit of the degeneration resistors, 0.1 V across it
vunit unit 0 0.1
xunit unit 0 0 rppd w=4u l=84u

* draw from fp less draw from fn, one volt an ampere, for .noise
hdraw draw 0 poly(2) vfp vfn 0 -1 1

* The curves carry the gain's nonlinearity near -100 dB, so the sweeps solve far below the
* project's reltol of 1e-4.
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
set wr_singlescale
op
let draw_fp = -i(vfp)
let draw_fn = -i(vfn)
let r_unit = -0.1 / i(vunit)
print draw_fp draw_fn r_unit

* Each sweep starts at the balance and runs outwards, because a cold start at the far end of Gm2's
* sweep failed to converge in one draw of twenty.
dc vd_in 0 0.1 1m
let draw = i(vfn) - i(vfp)
wrdata gm_input_up.txt draw
dc vd_in 0 -0.1 -1m
let draw = i(vfn) - i(vfp)
wrdata gm_input_down.txt draw

dc vd_out 0 1.6 10m
let draw = i(vfn) - i(vfp)
wrdata gm_feedback_up.txt draw
dc vd_out 0 -1.6 -10m
let draw = i(vfn) - i(vfp)
wrdata gm_feedback_down.txt draw

* noise at 1 kHz and 100 kHz alone, so each spectrum is one point
noise v(draw) vd_in lin 1 1k 1k
let core_noise_1k = mean(inoise_spectrum)
print core_noise_1k
noise v(draw) vd_in lin 1 100k 100k
let core_noise_100k = mean(inoise_spectrum)
print core_noise_100k

* Both pairs driven as the closed loop drives them, the output at its offset, for the draw's harmonics at frequency. The
* local loops' finite bandwidth turns part of the third harmonic by about 45 degrees at 10 kHz,
* which the DC curves cannot show. One period after a 20 us start is enough. A 200 ns step
* at reltol 1e-6 gives the harmonics of a 20 ns step at 1e-7 to three digits in seconds, not minutes.
option reltol=1e-6
tran 100n 120u 0 200n
let draw = i(vfn) - i(vfp)
let drive = v(d_in)
wrdata gm_sine.txt draw drive
.endc
.end
