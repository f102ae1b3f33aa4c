"""Model bench: block simulations at the corner, the model's figures, and the transistors' THD."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cfia import measure, model
from cfia.kit import ROOT, run_ngspice

DECKS = ROOT / "bench" / "model"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
BIAS_NAMES = ["gmi_n", "gmf_n", "sum_n", "cm_n", "off_n", "gmi_p", "gmf_p", "sum_p", "cm_p", "dac_p"]
LOAD_CAPACITANCE = 10e-12 + 40e-15  # the bench's load and the wire load on each output
THD_AMPLITUDE = 0.075
THD_FREQ = 10e3


class BenchError(Exception):
    """A block simulation that failed or printed less than the model needs."""


def inline(path: Path) -> list[str]:
    """A deck with its project includes written out, so that it runs from any folder."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            lines += inline(ROOT / match.group(1))[1:]
        else:
            lines.append(line)
    return lines


def compose(deck: Path, params: dict[str, float]) -> str:
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    body = inline(deck)
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.12g}" for name, value in params.items()]
    return "\n".join(lines + body[1:]) + "\n"


def figures_of(log: str, names: list[str], deck: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def simulate(folder: Path, deck: str, params: dict[str, float], names: list[str]) -> dict[str, float]:
    run = folder / Path(deck).stem
    try:
        log = run_ngspice(run, compose(DECKS / deck, params), timeout=None)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    return figures_of(log, names, deck)


def table(path: Path, columns: int) -> np.ndarray:
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns and some rows, got {data.shape}")
    return data


def harmonics_against(data: np.ndarray, column: int, reference: int) -> np.ndarray:
    """Harmonics of the last period, each turned so that the reference's fundamental has phase 0."""
    time = data[:, 0]
    values = measure.harmonics(time, data[:, column], THD_FREQ, periods=1)
    phase = np.angle(measure.harmonics(time, data[:, reference], THD_FREQ, periods=1)[1])
    return values * np.exp(-1j * np.arange(len(values)) * phase)


def sweep(folder: Path, name: str) -> np.ndarray:
    """A sweep run outwards from the balance in two halves, joined into one rising sweep."""
    up = table(folder / f"{name}_up.txt", 2)
    down = table(folder / f"{name}_down.txt", 2)
    if up[0, 0] != 0 or down[0, 0] != 0:
        raise BenchError(f"{folder / name}: the halves do not both start at the balance")
    return np.concatenate([down[:0:-1], up])


def characterise(folder: Path, corner: str) -> model.Parameters:
    vdd = float(os.environ["SIGNOFF_VDD"])

    bias = simulate(folder, "bias.sp", {}, [f"i_{name}" for name in BIAS_NAMES] + ["bias_up"])
    bias_up = bias.pop("bias_up") - 1.002e-6
    if not all(current > 1e-7 for current in bias.values()):
        raise BenchError(f"bias block gave {bias}, not a running bias")

    loop = simulate(folder, "signal.sp", bias, ["op_fp", "op_fn", "op_cm_out", "op_vd_out", "op_cm_in"])
    if not 0.3 < loop["op_cm_out"] < vdd - 0.3:
        raise BenchError(f"signal path settled with its outputs at {loop['op_cm_out']:.3f} V")
    held = bias | {name: loop[name] for name in ("op_fp", "op_fn", "op_cm_out", "op_vd_out", "op_cm_in")}
    held |= {"amplitude": THD_AMPLITUDE, "frequency": THD_FREQ}

    core = simulate(folder, "gm.sp", held, ["draw_fp", "draw_fn", "r_unit", "core_noise_1k", "core_noise_100k"])
    input_sweep = sweep(folder / "gm", "gm_input")
    feedback_sweep = sweep(folder / "gm", "gm_feedback")
    inside = np.abs(feedback_sweep[:, 0]) <= 1.5
    feedback_transconductance = -np.polyfit(feedback_sweep[inside, 0], feedback_sweep[inside, 1], 1)[0]

    stage = simulate(
        folder,
        "output.sp",
        held | {"draw_fp": core["draw_fp"], "draw_fn": core["draw_fn"], "g_feedback": feedback_transconductance},
        ["out_load", "sum_noise_1k", "sum_noise_100k"],
    )
    stage_sweep = sweep(folder / "output", "output_dc")
    test, vout = stage_sweep[:, 0], stage_sweep[:, 1]
    # need = test draw (twice the source, which takes from fp and gives to fn) less the linear feedback
    need = 2 * test - feedback_transconductance * vout
    harmonics = table(folder / "output" / "output_harmonics.txt", 3)
    band = table(folder / "output" / "output_ac.txt", 3)
    response = np.concatenate([band, harmonics])
    response = response[np.argsort(response[:, 0], kind="stable")]
    response = response[np.concatenate([[True], np.diff(response[:, 0]) > 0])]
    admittance = 2 / (response[:, 1] + 1j * response[:, 2]) - feedback_transconductance

    core_harmonics = harmonics_against(table(folder / "gm" / "gm_sine.txt", 3), 1, 2)
    stage_harmonics = harmonics_against(table(folder / "output" / "output_sine.txt", 2), 1, 1)

    dac_names = ["draw_code_0", "draw_search_0"] + [f"draw_bit_{bit}" for bit in range(model.BITS)] + ["draw_code_511"]
    dac = simulate(folder, "dac.sp", held, dac_names)

    return model.Parameters(
        corner=corner,
        input_curve=model.Curve(list(input_sweep[:, 0]), list(input_sweep[:, 1])),
        feedback_curve=model.Curve(list(feedback_sweep[inside, 0]), list(feedback_sweep[inside, 1])),
        balance_draw=core["draw_fp"] - core["draw_fn"],
        output_curve=model.Curve(list(vout), list(need)),
        admittance_freq=list(response[:, 0]),
        admittance_real=list(admittance.real),
        admittance_imag=list(admittance.imag),
        unit_resistance=core["r_unit"],
        dac_code_0=dac["draw_code_0"],
        dac_bits=[dac[f"draw_bit_{bit}"] - dac["draw_code_0"] for bit in range(model.BITS)],
        dac_code_511=dac["draw_code_511"],
        dac_search_shift=dac["draw_search_0"] - dac["draw_code_0"],
        core_noise=core["core_noise_1k"],
        core_noise_high=core["core_noise_100k"],
        summing_noise=2 * stage["sum_noise_1k"],
        summing_noise_high=2 * stage["sum_noise_100k"],
        bias_up=bias_up,
        output_load_current=stage["out_load"],
        output_capacitance=LOAD_CAPACITANCE,
        output_common_mode=loop["op_cm_out"],
        sine_amplitude=THD_AMPLITUDE,
        sine_frequency=THD_FREQ,
        core_harmonics_real=list(core_harmonics.real),
        core_harmonics_imag=list(core_harmonics.imag),
        stage_feedback=feedback_transconductance,
        stage_harmonics_real=list(stage_harmonics.real),
        stage_harmonics_imag=list(stage_harmonics.imag),
    )


def transistor_thd(folder: Path) -> float:
    """The whole amplifier's THD deck at this corner, read as the thd bench reads it."""
    run = folder / "thd"
    try:
        run_ngspice(run, compose(ROOT / "bench" / "thd.sp", {}), timeout=None)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    wave = measure.read_wave(run / "thd.txt")
    time, output = wave["time"], measure.column(wave, "vout")
    return measure.checked_thd(time, output, measure.column(wave, "vin"), THD_FREQ, 16.0)[0]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="model bench at the corner that signoff sets")
    parser.add_argument("--blocks-only", action="store_true", help="skip the transistors' THD")
    args = parser.parse_args(argv)
    folder = measure.run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        params = characterise(folder, corner)
        (folder / "params.json").write_text(params.to_json())
        result = model.figures(params)
        if not args.blocks_only:
            result["thd_transistor_db"] = transistor_thd(folder)
            result["thd_error_db"] = abs(result["model_thd_db"] - result["thd_transistor_db"])
    except (BenchError, model.ModelError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    model.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
