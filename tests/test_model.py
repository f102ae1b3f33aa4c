import math

import numpy as np
import pytest

from cfia import model, model_bench
from cfia.model import Curve, ModelError, Parameters

R_UNIT = 2750.0
# a differential draw counts each resistor current twice
G1 = 2 / (2 * R_UNIT)
G2 = 2 / (32 * R_UNIT)
FREQS = [10.0, 1e3, 1e4, 2e4, 3e4, 4e4, 5e4, 6e4, 7e4, 8e4, 9e4, 1e5, 1e6, 1e7]


def params(input_slope=G1, feedback_slope=G2, dc_admittance=G2 / 1e4, capacitance=0.0, core=None, stage=None,
           bits=None, half_step=0.0):
    vin = np.linspace(-0.1, 0.1, 41)
    vout = np.linspace(-1.5, 1.5, 61)
    harmonics = np.zeros(10, complex)
    core = harmonics.copy() if core is None else core
    stage = harmonics.copy() if stage is None else stage
    admittance = dc_admittance + 2j * math.pi * np.array(FREQS) * capacitance
    bits = [25e-9 * 2**bit for bit in range(9)] if bits is None else bits
    return Parameters(
        corner="tt",
        input_curve=Curve(list(vin), list(input_slope * vin)),
        feedback_curve=Curve(list(vout), list(-feedback_slope * vout)),
        balance_draw=0.0,
        output_curve=Curve(list(vout), list(dc_admittance * vout)),
        admittance_freq=FREQS,
        admittance_real=list(admittance.real),
        admittance_imag=list(admittance.imag),
        unit_resistance=R_UNIT,
        dac_code_0=-sum(bits) / 2,
        dac_bits=bits,
        dac_code_511=sum(bits) / 2,
        dac_search_shift=half_step,
        core_noise=100e-9,
        core_noise_high=30e-9,
        summing_noise=G1 * 100e-9,
        summing_noise_high=G1 * 40e-9,
        bias_up=0.1e-6,
        output_load_current=50e-6,
        output_capacitance=10e-12,
        output_common_mode=1.1,
        sine_amplitude=0.075,
        sine_frequency=10e3,
        core_harmonics_real=list(core.real),
        core_harmonics_imag=list(core.imag),
        stage_feedback=G2,
        stage_harmonics_real=list(stage.real),
        stage_harmonics_imag=list(stage.imag),
    )


# gain


def test_gain_is_the_resistor_ratio_over_loop_gain():
    p = params()
    loop = model.loop_gain(p)
    assert loop == pytest.approx(1e4)
    assert model.resistor_ratio(p) == 16
    assert model.gain(p) == pytest.approx(16 * loop / (1 + loop), rel=1e-9)


def test_lost_signal_current_lowers_the_gain():
    p = params(input_slope=0.99 * G1)
    assert model.signal_fraction(model.input_transconductance(p), 2 * R_UNIT) == pytest.approx(0.99)
    assert model.gain_error_pct(p) == pytest.approx((0.99 * 1e4 / (1 + 1e4) - 1) * 100, rel=1e-6)


def test_lost_current_in_the_feedback_pair_raises_the_gain():
    assert model.gain(params(feedback_slope=0.98 * G2)) > 16


# offset against code


def test_binary_weights_give_equal_steps():
    p = params()
    assert model.offset_step(p) == pytest.approx(25e-9 / G1)
    assert np.max(np.abs(model.dnl(p))) < 1e-9
    assert model.offset_shift(p, model.MIDDLE) == 0
    # code 511 reaches one step less than code 0
    assert model.offset_range(p) == pytest.approx(255 * 25e-9 / G1, rel=1e-9)


def test_heavy_top_bit_shows_at_the_middle_step():
    bits = [25e-9 * 2**bit for bit in range(9)]
    bits[8] += 25e-9
    steps = model.dnl(params(bits=bits))
    assert np.argmax(steps) == 255
    assert steps[255] > 0.9
    assert abs(steps[0]) < 0.01


def test_code_outside_nine_bits_is_refused():
    with pytest.raises(ModelError):
        model.dac_draw(params(), 512)


def test_search_lands_within_one_step():
    p = params()
    step = model.offset_step(p)
    for offset in (-16e-3, -1.3e-3, 0.0, 0.4e-3, 15e-3):
        code = model.search(p, offset)
        assert abs(offset + model.offset_shift(p, code)) <= step


def test_search_follows_the_sign_of_the_offset():
    p = params()
    assert model.search(p, 5e-3) < model.MIDDLE < model.search(p, -5e-3)


# nonlinearity


def test_linear_pairs_give_no_distortion():
    assert model.thd_db(params()) < -250


def test_third_harmonic_of_the_core_reads_back():
    core = np.zeros(10, complex)
    core[3] = 1e-3 * G2 * 1.2
    assert model.thd_db(params(core=core)) == pytest.approx(-60 + 20 * math.log10(16 / model.gain(params())), abs=0.01)


def test_stage_distortion_in_its_own_loop_reads_back_the_same():
    stage = np.zeros(10, complex)
    stage[3] = 1e-3 * 1.2
    # W_k met g = G2 and a negligible Y, so the stage needs -G2 W_k, which the closed loop meets again
    p = params(stage=stage)
    assert model.thd_db(p) == pytest.approx(-60 + 20 * math.log10(16 / model.gain(p)), abs=0.01)


def test_static_solution_of_linear_pairs_is_the_gain():
    p = params()
    vout = model.solve_output(p, np.array([0.05]))
    assert vout[0] == pytest.approx(model.gain(p) * 0.05, rel=1e-9)


def test_output_outside_the_sweep_is_refused():
    with pytest.raises(ModelError):
        model.solve_output(params(), np.array([0.2]))


# settling and noise


def test_single_pole_crossover_and_settling():
    capacitance = 1e-12
    p = params(capacitance=capacitance)
    expected = G2 / (2 * math.pi * capacitance)
    assert model.crossover(p) == pytest.approx(expected, rel=0.02)
    slew = 1.1 * 10e-12 / 50e-6
    assert model.wake_time(p) == pytest.approx(0.1e-6 + slew + math.log(1000) / (2 * math.pi * expected), rel=0.02)


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(ModelError):
        model.crossover(params(capacitance=1e-18))


def test_noise_adds_in_power():
    assert model.input_noise(params()) == pytest.approx(math.sqrt(2) * 100e-9)
    assert model.input_noise(params(), high=True) == pytest.approx(50e-9)


# bad inputs


def test_curve_with_a_gap_in_its_values_fails():
    with pytest.raises(ModelError):
        Curve([0, 1, 2] * 10, [0.0] * 30)
    x = list(np.linspace(0, 1, 20))
    with pytest.raises(ModelError):
        Curve(x, [0.0] * 19 + [float("nan")])
    with pytest.raises(ModelError):
        Curve(x[:5], [0.0] * 5)


def test_parameters_round_trip_and_garbled_text_fails():
    p = params()
    again = Parameters.from_json(p.to_json())
    assert model.gain(again) == pytest.approx(model.gain(p))
    with pytest.raises(ModelError):
        Parameters.from_json('{"corner": "tt"}')
    with pytest.raises(ModelError):
        Parameters.from_json("not json")


def test_bench_refuses_a_log_without_its_figures():
    log = "draw_fp = 1.0e-05\nr_unit = 2750\n"
    assert model_bench.figures_of(log, ["draw_fp"], "gm.sp") == {"draw_fp": 1e-5}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures_of(log, ["draw_fp", "draw_fn"], "gm.sp")


def test_bench_refuses_a_table_of_the_wrong_shape(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1\n1 2\n2 3\n3 4\n")
    assert model_bench.table(path, 2).shape == (4, 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.table(path, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path / "missing.txt", 2)
    path.write_text("0 1\n1 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(path, 2)


# offset search over drawn amplifiers


def test_search_over_draws_without_spread_stays_inside_one_step():
    draws = [params() for _ in range(6)]
    result = model.offset_search_draws(draws, [0.0] * 6, count=50, seed=1)
    assert result["trimmed_worst_uv"] <= model.offset_step(draws[0]) * 1e6
    assert result["over_limit"] == 0


def test_search_over_draws_counts_a_comparator_too_far_off():
    # a comparator 4 mV off at the input moves every trimmed offset by that much
    draws = [params() for _ in range(6)]
    result = model.offset_search_draws(draws, [4e-3 * model.gain(draws[0])] * 6, count=20, seed=1)
    assert result["over_limit"] == 20
    assert result["trimmed_worst_uv"] == pytest.approx(4000, abs=model.offset_step(draws[0]) * 1e6)


def test_search_over_too_few_draws_is_refused():
    with pytest.raises(ModelError):
        model.offset_search_draws([params()] * 3, [0.0] * 3, count=10, seed=1)


def test_comparator_offsets_are_read_from_each_sampled_run(tmp_path):
    for sample, text in ((1, "offset_mv = 5.0e-01\n"), (2, "x = 1\noffset_mv = -7.0e-01\n"), (10, "offset_mv = 1\n")):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "run.log").write_text(text)
    assert model.read_comparator_offsets(tmp_path, "tt") == pytest.approx([0.5e-3, -0.7e-3, 1e-3])
    with pytest.raises(ModelError):
        model.read_comparator_offsets(tmp_path, "ss_cold")
    (tmp_path / "tt_sample_2" / "run.log").write_text("comp: a strobe stopped early\n")
    with pytest.raises(ModelError):
        model.read_comparator_offsets(tmp_path, "tt")


def test_white_noise_integrates_over_the_band():
    p = params()
    white = math.hypot(30e-9, 40e-9)
    flicker = (math.hypot(100e-9, 100e-9) ** 2 - white**2) * 1e3
    assert model.noise_rms(p, 1e3, 1e6) == pytest.approx(math.sqrt(white**2 * 999e3 + flicker * math.log(1e3)))


def test_bursts_count_errors_over_the_limit():
    p = params(capacitance=1e-12)
    quiet = model.bursts(p, 200, seed=1)
    assert quiet["over_limit"] == 0
    assert quiet["error_worst_pct"] < 2
    strict = model.bursts(p, 200, seed=1, limit_pct=1e-9)
    assert strict["over_limit"] == 200
