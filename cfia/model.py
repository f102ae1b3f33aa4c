"""Behavioural model of the CFIA readout amplifier, from block simulations at one corner.

Currents are differential draws: what the core, the DAC or a test source takes from the folding
node fp less what it takes from fn. The summing stage turns a net draw into the output voltage.
"""

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from cfia import measure

BITS = 9
MIDDLE = 1 << (BITS - 1)
R1_UNITS = 2
R2_UNITS = 32
SETTLING_BAND = 1e-3


class ModelError(Exception):
    """Parameters that cannot give the figure asked for."""


@dataclass
class Curve:
    """A swept transfer curve, smoothed by a polynomial fit."""

    x: list[float]
    y: list[float]
    degree: int = 11

    def __post_init__(self):
        x, y = np.asarray(self.x, float), np.asarray(self.y, float)
        if x.ndim != 1 or x.shape != y.shape or len(x) <= self.degree + 2:
            raise ModelError(f"a curve needs more than {self.degree + 2} points, got {len(x)}")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("a curve holds a value that is not a number")
        if np.any(np.diff(x) <= 0):
            raise ModelError("a curve's sweep is not rising")
        self._fit = np.polynomial.Polynomial.fit(x, y, self.degree)
        self._slope = self._fit.deriv()

    def __call__(self, value):
        return self._fit(value)

    def slope(self, value):
        return self._slope(value)

    def span(self) -> tuple[float, float]:
        return self.x[0], self.x[-1]


@dataclass
class Parameters:
    """Figures of the block simulations at one corner."""

    corner: str
    input_curve: Curve  # core draw against the input, feedback pair balanced
    feedback_curve: Curve  # core draw against the output, input pair balanced
    balance_draw: float  # core draw with both pairs balanced
    output_curve: Curve  # draw that the summing stage needs against its output, DC
    admittance_freq: list[float]  # summing stage's need over output, small signal
    admittance_real: list[float]
    admittance_imag: list[float]
    unit_resistance: float
    dac_code_0: float  # DAC and offset pair's draw at code 0
    dac_bits: list[float]  # draw of each bit alone, less that of code 0
    dac_code_511: float
    dac_search_shift: float  # draw that the half-step cell adds while the search runs
    core_noise: float  # V/rtHz at the input, core alone, 1 kHz
    core_noise_high: float  # the same at 100 kHz
    summing_noise: float  # A/rtHz of draw, summing stage, DAC and offset pair, 1 kHz
    summing_noise_high: float  # the same at 100 kHz
    bias_up: float  # bias currents within 1% after power-down release, s
    output_load_current: float  # class-A load of each output, A
    output_capacitance: float  # on each output, F
    output_common_mode: float  # V
    sine_amplitude: float  # differential input of the sine records, V
    sine_frequency: float
    core_harmonics_real: list[float]  # core's draw at each harmonic, both pairs driven, A
    core_harmonics_imag: list[float]
    stage_feedback: float  # the linear feedback of the summing stage's sine record, S
    stage_harmonics_real: list[float]  # summing stage's output at each harmonic in that record, V
    stage_harmonics_imag: list[float]

    def core_harmonic(self, order: int) -> complex:
        return complex(self.core_harmonics_real[order], self.core_harmonics_imag[order])

    def stage_harmonic(self, order: int) -> complex:
        return complex(self.stage_harmonics_real[order], self.stage_harmonics_imag[order])

    def admittance(self, freq):
        """Summing stage's need over output at freq, by interpolation of the simulated points."""
        freqs = np.asarray(self.admittance_freq)
        values = np.asarray(self.admittance_real) + 1j * np.asarray(self.admittance_imag)
        freq = np.asarray(freq, float)
        if np.any(freq > freqs[-1] * (1 + 1e-9)):
            raise ModelError(f"admittance asked above {freqs[-1]:.3g} Hz, the highest simulated")
        low = freq < freqs[0]
        result = np.interp(freq, freqs, values.real) + 1j * np.interp(freq, freqs, values.imag)
        return np.where(low, self.dc_admittance(), result)

    def dc_admittance(self) -> float:
        return float(self.output_curve.slope(0.0))

    def to_json(self) -> str:
        data = asdict(self)
        for name in ("input_curve", "feedback_curve", "output_curve"):
            data[name] = {"x": list(getattr(self, name).x), "y": list(getattr(self, name).y)}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text: str) -> "Parameters":
        try:
            data = json.loads(text)
            for name in ("input_curve", "feedback_curve", "output_curve"):
                data[name] = Curve(data[name]["x"], data[name]["y"])
            return cls(**data)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"parameters not readable: {error}") from None


# gain


def input_transconductance(p: Parameters) -> float:
    return float(p.input_curve.slope(0.0))


def feedback_transconductance(p: Parameters) -> float:
    """Magnitude: a rising output draws more from fn, so the curve falls."""
    return -float(p.feedback_curve.slope(0.0))


def resistor_ratio(p: Parameters) -> float:
    return (R2_UNITS * p.unit_resistance) / (R1_UNITS * p.unit_resistance)


def signal_fraction(transconductance: float, resistance: float) -> float:
    """Share of the degeneration resistor's current that reaches the summing nodes.

    The resistor's current leaves one side into fp and is missing from the other, so a differential
    draw counts it twice.
    """
    return transconductance * resistance / 2


def loop_gain(p: Parameters, freq=0.0):
    if np.all(np.asarray(freq) == 0):
        return feedback_transconductance(p) / p.dc_admittance()
    return feedback_transconductance(p) / p.admittance(freq)


def gain(p: Parameters) -> float:
    """R2/R1, times the ratio of the two pairs' delivered shares, times T/(1+T)."""
    r1 = R1_UNITS * p.unit_resistance
    r2 = R2_UNITS * p.unit_resistance
    lost = signal_fraction(input_transconductance(p), r1) / signal_fraction(feedback_transconductance(p), r2)
    loop = loop_gain(p)
    return resistor_ratio(p) * lost * loop / (1 + loop)


def gain_error_pct(p: Parameters, nominal: float = 16.0) -> float:
    return (gain(p) / nominal - 1) * 100


# offset against trim code


def dac_draw(p: Parameters, code: int) -> float:
    if not 0 <= code < 1 << BITS:
        raise ModelError(f"code {code} outside 0 to {(1 << BITS) - 1}")
    return p.dac_code_0 + sum(weight for bit, weight in enumerate(p.dac_bits) if code >> bit & 1)


def offset_shift(p: Parameters, code: int) -> float:
    """Input-referred offset that the code adds against the middle code."""
    return (dac_draw(p, code) - dac_draw(p, MIDDLE)) / input_transconductance(p)


def offset_step(p: Parameters) -> float:
    return p.dac_bits[0] / input_transconductance(p)


def offset_range(p: Parameters) -> float:
    """The smaller reach of the two ends from the middle code."""
    return min(abs(offset_shift(p, 0)), abs(offset_shift(p, (1 << BITS) - 1)))


def dnl(p: Parameters) -> np.ndarray:
    """Each code step over the mean step, less one, from the bit weights."""
    draws = np.array([dac_draw(p, code) for code in range(1 << BITS)])
    steps = np.diff(draws)
    mean = (draws[-1] - draws[0]) / ((1 << BITS) - 1)
    return steps / mean - 1


# nonlinearity


def core_draw(p: Parameters, vin, vout):
    """Each pair's curve was swept with the other balanced, so the balance is counted once."""
    return p.input_curve(vin) + p.feedback_curve(vout) - p.balance_draw


def needed_draw(p: Parameters, vout):
    """What the summing stage needs from the core to hold its output, DC."""
    return p.balance_draw + p.output_curve(vout)


def solve_output(p: Parameters, vin, iterations=60):
    """Output where the core delivers what the summing stage needs, by Newton's method."""
    vin = np.asarray(vin, float)
    vout = resistor_ratio(p) * vin
    for _ in range(iterations):
        residual = core_draw(p, vin, vout) - needed_draw(p, vout)
        slope = p.feedback_curve.slope(vout) - p.output_curve.slope(vout)
        step = residual / slope
        vout = vout - step
        if np.max(np.abs(step)) < 1e-13:
            break
    else:
        raise ModelError("the output did not converge")
    for curve in (p.feedback_curve, p.output_curve):
        low, high = curve.span()
        if np.any(vout < low) or np.any(vout > high):
            raise ModelError(f"the output leaves the swept range {low:.3g} to {high:.3g} V")
    return vout


def output_harmonics(p: Parameters) -> np.ndarray:
    """Output at each harmonic of the sine, phases against the fundamental.

    At harmonic k the core's draw D_k, less what the summing stage needs for its own distortion
    S_k, flows into Gm2 and the stage together: V_k = (D_k - S_k) / (gm2 + Y(k f)). The stage's
    need comes from its sine record, where its output distortion W_k met the linear feedback g and
    its admittance: S_k = -(g + Y(k f)) W_k.
    """
    orders = np.arange(2, len(p.core_harmonics_real))
    admittance = p.admittance(orders * p.sine_frequency)
    core = np.array([p.core_harmonic(order) for order in orders])
    stage = np.array([p.stage_harmonic(order) for order in orders])
    stage_need = -(p.stage_feedback + admittance) * stage
    return (core - stage_need) / (feedback_transconductance(p) + admittance)


def thd_db(p: Parameters) -> float:
    fundamental = gain(p) * p.sine_amplitude
    distortion = np.sqrt(np.sum(np.abs(output_harmonics(p)) ** 2))
    return 20 * math.log10(max(distortion, 1e-300) / fundamental)


def untrimmed_offset(p: Parameters) -> float:
    """Input-referred offset at the middle code, input shorted."""
    return float(solve_output(p, np.array([0.0]))[0]) / gain(p)


def trimmed_offset(p: Parameters, code: int) -> float:
    return untrimmed_offset(p) + offset_shift(p, code)


# noise


def input_noise(p: Parameters, high: bool = False) -> float:
    """V/rtHz: the core's own, and the summing stage's draw noise over Gm1, at 1 kHz or 100 kHz."""
    core, summing = (p.core_noise_high, p.summing_noise_high) if high else (p.core_noise, p.summing_noise)
    return math.hypot(core, summing / input_transconductance(p))


def noise_rms(p: Parameters, low: float, high: float) -> float:
    """Input-referred rms over a band, as a white floor (the 100 kHz density) and a 1/f part fitted at 1 kHz.

    The loop's one pole sets the top of the band: its noise bandwidth is pi/2 times the crossover.
    """
    white = input_noise(p, high=True)
    flicker = max(input_noise(p) ** 2 - white**2, 0.0) * 1e3
    return math.sqrt(white**2 * (high - low) + flicker * math.log(high / low))


# wake-up


def crossover(p: Parameters) -> float:
    """Frequency where the loop gain falls to one, from the simulated points."""
    freqs = np.asarray(p.admittance_freq)
    magnitude = np.abs(loop_gain(p, freqs))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross one inside the simulated band")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    return float(np.exp(np.log(freqs[index - 1]) + share * np.log(freqs[index] / freqs[index - 1])))


def slew_time(p: Parameters) -> float:
    """The outputs, parked at ground, rise to their common mode on the class-A load current."""
    return p.output_common_mode * p.output_capacitance / p.output_load_current


def time_constant(p: Parameters) -> float:
    return 1 / (2 * math.pi * crossover(p))


def wake_time(p: Parameters, band: float = SETTLING_BAND) -> float:
    """Bias start-up, then the parked outputs slewing to their common mode, then one pole."""
    return p.bias_up + slew_time(p) + math.log(1 / band) * time_constant(p)


# offset search


def search(p: Parameters, offset: float, comparator_offset: float = 0.0) -> int:
    """Successive approximation from the top bit: a positive output means the trial code is too high.

    While it runs the half-step cell is on the output, so the held code, without it, lands half a step
    nearer the middle of its residual.
    """
    half_step = p.dac_search_shift / input_transconductance(p)
    code = MIDDLE
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        if offset + offset_shift(p, code) + half_step + comparator_offset > 0:
            code &= ~(1 << bit)
    return code


def figures(p: Parameters) -> dict[str, float]:
    return {
        "model_gain": gain(p),
        "model_gain_error_pct": gain_error_pct(p),
        "model_loop_gain_db": 20 * math.log10(abs(loop_gain(p))),
        "model_crossover_khz": crossover(p) / 1e3,
        "model_offset_untrimmed_uv": untrimmed_offset(p) * 1e6,
        "model_offset_step_uv": offset_step(p) * 1e6,
        "model_offset_range_mv": offset_range(p) * 1e3,
        "model_dnl_lsb": float(np.max(np.abs(dnl(p)))),
        "model_noise_nv": input_noise(p) * 1e9,
        "model_noise_100k_nv": input_noise(p, high=True) * 1e9,
        "model_wake_us": wake_time(p) * 1e6,
        "model_thd_db": thd_db(p),
    }


# records too long for CI


def bursts(p: Parameters, count: int, seed: int, step: float = 60e-3, sample_after: float = 10e-6,
           burst_length: float = 20e-6, limit_pct: float = 2.0) -> dict[str, float]:
    """Many wake-ups with the code held: the error of each burst's sample after release.

    The offset is searched once, then every burst reads a drawn bridge step with one noise sample,
    its settling residue and the held code's offset. The noise is integrated from the inverse of
    the burst's length up to the loop's noise bandwidth.
    """
    rng = np.random.default_rng(seed)
    code = search(p, untrimmed_offset(p))
    offset = trimmed_offset(p, code)
    rms = noise_rms(p, 1 / burst_length, math.pi / 2 * crossover(p))
    residue = math.exp(-max(sample_after - p.bias_up - slew_time(p), 0.0) / time_constant(p))
    inputs = rng.uniform(-step, step, count)
    noise = rng.normal(0.0, rms, count)
    ideal = 16.0 * inputs
    output = gain(p) * (inputs + offset + noise) * (1 - residue)
    error = np.abs(output - ideal) / 2.4 * 100
    return {
        "bursts": count,
        "code": code,
        "offset_uv": offset * 1e6,
        "noise_rms_uv": rms * 1e6,
        "error_worst_pct": float(np.max(error)),
        "error_mean_pct": float(np.mean(error)),
        "over_limit": int(np.count_nonzero(error > limit_pct)),
    }


def offset_search_draws(draws: list[Parameters], comparator_offsets: list[float], count: int, seed: int,
                        limit: float = 500e-6) -> dict[str, float]:
    """The search over many drawn amplifiers, from the spreads of a few simulated draws.

    Each simulated draw gives an untrimmed offset and nine bit weights; the comparator's own draws
    give its offset at the outputs, which the gain divides down at the input. The offsets are drawn
    as normal variables with the simulated mean and sigma. The bit weights share the DAC's reference,
    so a drawn amplifier takes the whole weight set of one simulated draw, picked at random.
    """
    if len(draws) < 5 or len(comparator_offsets) < 5:
        raise ModelError("the spreads need at least five simulated draws of each block")
    rng = np.random.default_rng(seed)
    reference = draws[0]
    offsets = np.array([untrimmed_offset(p) for p in draws])
    weights = np.array([p.dac_bits for p in draws])
    input_comparator = np.array(comparator_offsets) / gain(reference)

    # the simulated draws themselves, each with its own comparator
    simulated = [abs(trimmed_offset(p, search(p, untrimmed_offset(p), comparator)))
                 for p, comparator in zip(draws, input_comparator)]

    results = []
    for _ in range(count):
        p = replace(reference, dac_bits=list(weights[rng.integers(len(draws))]))
        offset = rng.normal(offsets.mean(), offsets.std(ddof=1))
        comparator = rng.normal(input_comparator.mean(), input_comparator.std(ddof=1))
        results.append(abs(offset + offset_shift(p, search(p, offset, comparator))))
    results = np.array(results)
    return {
        "simulated_draws": len(draws),
        "simulated_worst_uv": max(simulated) * 1e6,
        "untrimmed_sigma_uv": offsets.std(ddof=1) * 1e6,
        "comparator_sigma_at_input_uv": input_comparator.std(ddof=1) * 1e6,
        "model_draws": count,
        "trimmed_median_uv": float(np.median(results)) * 1e6,
        "trimmed_p999_uv": float(np.quantile(results, 0.999)) * 1e6,
        "trimmed_worst_uv": float(results.max()) * 1e6,
        "over_limit": int(np.count_nonzero(results > limit)),
    }


def sampled_runs(bench: Path, corner: str) -> list[Path]:
    """A bench's run folders of the mismatch draws at a corner, in sample order."""
    folders = sorted(bench.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        raise ModelError(f"{bench}: no sampled runs at {corner}")
    return folders


def read_comparator_offsets(bench: Path, corner: str) -> list[float]:
    """Comparator offsets of the sampled runs of the comp bench, in volts, from each run's log."""
    offsets = []
    for folder in sampled_runs(bench, corner):
        found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", (folder / "run.log").read_text(), re.MULTILINE)
        if not found:
            raise ModelError(f"{folder}: no offset_mv in run.log")
        offsets.append(float(found[-1]) * 1e-3)
    return offsets


def print_figures(result: dict[str, float]) -> None:
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="CFIA model from saved block parameters")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("figures", help="the model's figures")
    show.add_argument("params", type=Path)
    burst = commands.add_parser("bursts", help="a long sequence of wake-ups with the code held")
    burst.add_argument("params", type=Path)
    burst.add_argument("--count", type=int, default=5000)
    burst.add_argument("--seed", type=int, default=1)
    draws = commands.add_parser("search", help="the offset search over many drawn amplifiers")
    draws.add_argument("runs", type=Path, help="the model bench's folder of sampled runs")
    draws.add_argument("--comparator", type=Path, required=True, help="the comp bench's folder of sampled runs")
    draws.add_argument("--corner", default="tt")
    draws.add_argument("--count", type=int, default=1000)
    draws.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "search":
            folders = sampled_runs(args.runs, args.corner)
            draws_read = [Parameters.from_json((folder / "params.json").read_text()) for folder in folders]
            comparators = read_comparator_offsets(args.comparator, args.corner)
            result = offset_search_draws(draws_read, comparators, args.count, args.seed)
        else:
            p = Parameters.from_json(args.params.read_text())
            result = figures(p) if args.command == "figures" else bursts(p, args.count, args.seed)
    except (OSError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
