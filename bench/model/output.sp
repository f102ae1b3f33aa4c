* Summing stage and CMFB with the core replaced by its draws and a linear copy of Gm2's feedback
.include bench/model/supplies.sp

xsum fp fn outp outn cmc vdd 0 ibn_sum ibp_sum pd pdb cfia_summing
xcmfb outp outn cmc vdd 0 ibn_cm ibp_cm pd pdb cfia_cmfb
xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c0b c1b c2b c3b c4b c5b c6b c7b c8b
+ dacp dacn dac_bias ibp_dac pd pdb cal calb vdd 0 cfia_idac
xoffset fp fn dacp dacn dac_bias ibn_off pd 0 cfia_offset_gm
cloadp outp 0 10p
cloadn outn 0 10p
cwire_fp fp 0 30f
cwire_fn fn 0 30f
cwire_outp outp 0 40f
cwire_outn outn 0 40f

* the core at balance, a test draw from fp into fn, and Gm2's small-signal feedback
icore_p fp 0 {draw_fp}
icore_n fn 0 {draw_fn}
itest fp fn dc 0 ac 1 sin({g_feedback / 2 * op_vd_out} {8 * amplitude * g_feedback} {frequency})
gfeedback fn fp outp outn {g_feedback / 2}

.option reltol=1e-7 abstol=1e-16 vntol=1e-10
.csparam test_reach={0.8 * g_feedback}
.csparam test_step={0.01 * g_feedback}
.csparam test_low={-0.8 * g_feedback}
.csparam test_down={-0.01 * g_feedback}

.control
set num_threads=1
set wr_singlescale
op
let out_load = abs(@n.xsum.xmlp.nsg13_hv_pmos[ids])
print out_load

* the test draw reaches 1.6 V at the output either way
dc itest 0 $&test_reach $&test_step
let vout = v(outp) - v(outn)
wrdata output_dc_up.txt vout
dc itest 0 $&test_low $&test_down
let vout = v(outp) - v(outn)
wrdata output_dc_down.txt vout

ac lin 9 10k 90k
let vout = v(outp) - v(outn)
wrdata output_harmonics.txt vout
ac dec 20 10 100meg
let vout = v(outp) - v(outn)
wrdata output_ac.txt vout

* noise at 1 kHz and 100 kHz alone, so each spectrum is one point
noise v(outp, outn) itest lin 1 1k 1k
let sum_noise_1k = mean(inoise_spectrum)
print sum_noise_1k
noise v(outp, outn) itest lin 1 100k 100k
let sum_noise_100k = mean(inoise_spectrum)
print sum_noise_100k

* the stage's own harmonics at frequency, with the output swinging about its offset as in the closed loop
option reltol=1e-6
tran 100n 120u 0 200n
let vout = v(outp) - v(outn)
wrdata output_sine.txt vout
.endc
.end
