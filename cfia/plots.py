"""Datasheet results table and curves from signoff run folders."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from cfia import measure
from cfia.kit import LIMITS, ROOT
from cfia.measure import MeasureError

FREQ = 10e3
PERIODS = 2
GAIN = 16.0
CODES = 512
BAND = 1e-3
HOLD = 10e-6
HARMONICS = 9
FLOOR_DB = -180
SIZE = (6.4, 4.0)
DPI = 100
CONFIG = ROOT / "signoff" / "cfia.toml"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(\w+)_sample_\d+")

# what a run's cells file says of the circuit, short for the table and long for a figure
NETLISTS = {
    "extracted": ("extracted core", "transistors: cfia_core from its extracted layout, other blocks schematic"),
    "schematic": ("schematic", "transistors: every block schematic"),
    "none": ("none", "no circuit netlist"),
}


class PlotError(Exception):
    """A run folder that cannot give the table or curve asked of it."""


def locked_corners() -> list[str]:
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def locked_row(name: str) -> dict:
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name]
    if len(rows) != 1:
        raise PlotError(f"{LIMITS}: no single row {name}")
    return rows[0]


# run folders


def spec_folder(run: Path) -> Path:
    folder = Path(run) / "spec"
    if not folder.is_dir():
        raise PlotError(f"{run}: no spec folder, so not a signoff run folder")
    return folder


def find_runs(runs: list[Path], bench: str) -> dict[str, Path]:
    """The nominal run folder of a bench at each corner that any of the run folders holds.

    Mismatch samples (CORNER_sample_N) are left out. Any other folder name is refused, since a
    run at changed conditions would otherwise pass for its corner.
    """
    corners = locked_corners()
    found = {}
    for run in runs:
        bench_folder = spec_folder(run) / bench
        if not bench_folder.is_dir():
            continue
        for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            sample = SAMPLE.fullmatch(folder.name)
            if sample and sample[1] in corners:
                continue
            if folder.name not in corners:
                raise PlotError(f"{folder}: not a corner of {LIMITS.name} nor a mismatch sample")
            if folder.name in found:
                raise PlotError(f"{bench} at {folder.name} is in both {found[folder.name]} and {folder}")
            found[folder.name] = folder
    return found


def find_run(runs: list[Path], bench: str, corner: str) -> Path:
    found = find_runs(runs, bench)
    if corner not in found:
        places = ", ".join(str(run) for run in runs)
        raise PlotError(f"no run of {bench} at {corner} in {places}")
    return found[corner]


def netlist_kind(corner_run: Path) -> str:
    """extracted, schematic or none, from the cell headers that signoff writes into a run's cells file."""
    cells = corner_run / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{corner_run}: no cells.spice, so the netlist is unknown")
    lines = cells.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise PlotError(f"{cells}: the first line is not signoff's header")
    headers = [line[2:].strip() for line in lines[1:] if line.startswith("* ")]
    core = [header for header in headers if header.split(",")[0].strip() == "cfia_core"]
    if len(core) > 1:
        raise PlotError(f"{cells}: cfia_core appears {len(core)} times")
    if not headers:
        return "none"
    if not core or core[0] == "cfia_core":
        return "schematic"
    if re.fullmatch(r"cfia_core, extracted by .+", core[0]):
        return "extracted"
    raise PlotError(f"{cells}: unknown header {core[0]!r}")


def one_kind(folders, what: str) -> str:
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"the runs of {what} mix netlists: {sorted(kinds)}")
    return kinds.pop()


def wave_file(corner_run: Path, name: str) -> dict[str, np.ndarray]:
    try:
        return measure.read_wave(corner_run / name)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def columns(wave: dict[str, np.ndarray], *names: str) -> list[np.ndarray]:
    try:
        return [measure.column(wave, name) for name in names]
    except MeasureError as error:
        raise PlotError(str(error)) from None


# waveform readers


def read_trim(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Codes and input-referred offsets in volts from the trim bench's trim.txt."""
    wave = wave_file(path.parent, path.name)
    code, offset = columns(wave, "code", "offset")
    if len(code) != CODES or np.any(code != np.arange(CODES)):
        raise PlotError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return code, offset


def read_loop(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, magnitude in dB and phase in degrees from the loops bench's loop_main.txt."""
    wave = wave_file(path.parent, path.name)
    frequency, magnitude, phase = columns(wave, "frequency", "magnitude", "phase")
    if len(frequency) < 10 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequency does not rise over ten points or more")
    return frequency, magnitude, phase


def crossover(frequency, magnitude, phase) -> tuple[float, float]:
    """Frequency of the first fall through 0 dB and the phase margin there, 180 plus the phase."""
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return 10**log_frequency, margin


# signoff tables


def read_values(path: Path) -> list[dict]:
    """Every record of signoff's values.csv, each value a finite number."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise PlotError(f"{path}: line {number} has {len(record)} fields")
        entry = dict(zip(VALUES_HEADER, record))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise PlotError(f"{path}: line {number}: value {record[2]!r} is not a number") from None
        if not np.isfinite(entry["value"]):
            raise PlotError(f"{path}: line {number}: value is not finite")
        found.append(entry)
    return found


def samples_by_corner(path: Path, records: list[dict], row: str) -> dict[str, list[float]]:
    """A sampled row's figures by corner, each corner's in the order of its samples."""
    found: dict[str, list[tuple[int, float]]] = {}
    for record in records:
        if record["row"] != row:
            continue
        where = record["where"].split()
        if len(where) != 3 or where[1] != "sample" or not where[2].isdigit():
            raise PlotError(f"{path}: {row} at {record['where']!r}, not CORNER sample N")
        found.setdefault(where[0], []).append((int(where[2]), record["value"]))
    if not found:
        raise PlotError(f"{path}: no figures of the row {row}")
    return {corner: [value for _, value in sorted(pairs)] for corner, pairs in found.items()}


def find_samples(runs: list[Path], row: str) -> tuple[Path, dict[str, list[float]]]:
    """The sampled figures of a row from the one values.csv among the run folders that holds it."""
    holders = []
    for run in runs:
        path = spec_folder(run) / "values.csv"
        records = read_values(path)
        if any(record["row"] == row for record in records):
            holders.append((path, samples_by_corner(path, records, row)))
    if len(holders) != 1:
        raise PlotError(f"the row {row} is in {len(holders)} of the run folders' values.csv, not one")
    return holders[0]


def table_cells(line: str) -> list[str]:
    if not (line.startswith("|") and line.endswith("|")):
        raise PlotError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path: Path) -> list[dict]:
    """The rows of signoff's table.md."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER or table_cells(lines[1]) != ["---"] * 8:
        raise PlotError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            cells = table_cells(line)
        except PlotError as error:
            raise PlotError(f"{path}: line {number}: {error}") from None
        if len(cells) != len(TABLE_HEADER):
            raise PlotError(f"{path}: line {number} has {len(cells)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def read_config(path: Path) -> dict[str, dict]:
    """Rows of a signoff configuration and the files it includes, by the text signoff prints for them."""
    rows: dict[str, dict] = {}

    def load(file: Path, chain: tuple):
        if not file.is_file():
            raise PlotError(f"{file}: no such configuration")
        if file in chain:
            raise PlotError(f"{file} includes itself")
        try:
            with open(file, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name, (*chain, file))
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise PlotError(f"{file}: a row without name or figure")
            text = row.get("about", row["name"])
            if text in rows:
                raise PlotError(f"{file}: two rows read {text!r}")
            rows[text] = {"name": row["name"], "bench": row["figure"].split(".")[0]}

    load(Path(path), ())
    return rows


def results_rst(runs: list[Path], config: Path, run_name: str | None = None) -> str:
    """The results table as reStructuredText, from each run folder's table.md and values.csv."""
    rows = read_config(config)
    lines = []
    seen = {}
    for run in runs:
        folder = spec_folder(run)
        records = read_values(folder / "values.csv")
        measured = {record["row"] for record in records}
        shown = set()
        for entry in read_table(folder / "table.md"):
            text = entry["Row"]
            if text not in rows:
                raise PlotError(f"{folder / 'table.md'}: row {text!r} is not in {config}")
            if text in seen:
                raise PlotError(f"row {text!r} is in both {seen[text]} and {run}")
            seen[text] = run
            name, bench = rows[text]["name"], rows[text]["bench"]
            values = [record["value"] for record in records if record["row"] == name]
            if bool(entry["Worst"]) != bool(values):
                raise PlotError(f"{folder}: row {name} has a worst of {entry['Worst']!r} and {len(values)} values")
            netlist = ""
            if values:
                try:
                    worst = float(entry["Worst"])
                except ValueError:
                    raise PlotError(f"{folder / 'table.md'}: worst {entry['Worst']!r} of row {name}") from None
                # the table prints five significant digits
                if not any(np.isclose(value, worst, rtol=1e-4, atol=0) for value in values):
                    raise PlotError(f"{folder}: the worst {worst:g} of row {name} is none of its values")
                bench_runs = [path for path in (folder / bench).glob("*") if path.is_dir()]
                if not bench_runs:
                    raise PlotError(f"{folder}: row {name} has values but no run folder of bench {bench}")
                netlist = NETLISTS[one_kind(bench_runs, bench)][0]
            shown.add(name)
            lines.append([*(entry[column] for column in TABLE_HEADER), netlist])
        if measured - shown:
            raise PlotError(f"{folder / 'values.csv'}: rows {sorted(measured - shown)} are not in table.md")
    return list_table(lines, run_name or " ".join(str(run) for run in runs))


def list_table(lines: list[list[str]], source: str) -> str:
    text = [
        f".. generated by cfia/plots.py from {source}",
        "",
        f"Generated by ``cfia/plots.py`` from {escape(source)}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 12 9 7 14 9 9 14 10",
        "",
    ]
    for cells in [[*TABLE_HEADER, "Netlist"], *lines]:
        for index, cell in enumerate(cells):
            text.append(f"   {'* -' if index == 0 else '  -'} {escape(cell)}".rstrip())
    return "\n".join(text) + "\n"


def escape(cell: str) -> str:
    # a lone run of punctuation, such as a unit of %, would read as a section line
    if re.fullmatch(r"[^\w\s]+", cell):
        return "".join("\\" + character for character in cell)
    return re.sub(r"([\\*`|_])", r"\\\1", cell)


# curves


def thd_data(runs):
    run = find_run(runs, "thd", "tt")
    wave = wave_file(run, "thd.txt")
    time, vin, vout = columns(wave, "time", "vin", "vout")
    try:
        thd = measure.checked_thd(time, vout, vin, FREQ, GAIN, PERIODS, HARMONICS)[0]
        output = np.abs(measure.harmonics(time, vout, FREQ, PERIODS, HARMONICS)[1:])
        stimulus = np.abs(measure.harmonics(time, vin, FREQ, PERIODS, HARMONICS)[1:]) * GAIN
    except MeasureError as error:
        raise PlotError(f"{run / 'thd.txt'}: {error}") from None
    floor = output[0] * 10 ** (FLOOR_DB / 20)
    return {
        "order": np.arange(1, HARMONICS + 1),
        "output_db": 20 * np.log10(np.maximum(output, floor) / output[0]),
        "input_db": 20 * np.log10(np.maximum(stimulus, floor) / output[0]),
        "thd_db": thd,
        "kind": netlist_kind(run),
    }


def wake_data(runs):
    run = find_run(runs, "burst", "tt")
    wave = wave_file(run, "burst.txt")
    time, vout, vin, pd = columns(wave, "time", "vout", "vin", "pd")
    # band and hold as the burst bench's own measurement
    try:
        release = measure.last_fall(time, pd)
        final = vout[-1]
        wake = measure.settling_time(time, vout, release, BAND * abs(final), hold=HOLD)
    except MeasureError as error:
        raise PlotError(f"{run / 'burst.txt'}: {error}") from None
    return {
        "time": time,
        "vout": vout,
        "vin": vin,
        "pd": pd,
        "release": release,
        "final": final,
        "wake": wake,
        "kind": netlist_kind(run),
    }


def corner_files(runs, bench, name):
    """The file of a bench at every corner that has it, and the locked corners that do not."""
    found = find_runs(runs, bench)
    present = {corner: found[corner] / name for corner in found if (found[corner] / name).is_file()}
    if not present:
        raise PlotError(f"no run of {bench} has {name} (runs at: {', '.join(found) or 'none'})")
    order = locked_corners()
    missing = [corner for corner in order if corner not in present]
    return {corner: present[corner] for corner in order if corner in present}, missing


def trim_data(runs):
    files, missing = corner_files(runs, "trim", "trim.txt")
    curves = {corner: read_trim(path) for corner, path in files.items()}
    kind = one_kind([path.parent for path in files.values()], "trim")
    return {"curves": curves, "missing": missing, "kind": kind}


def loop_data(runs):
    files, missing = corner_files(runs, "loops", "loop_main.txt")
    curves = {}
    for corner, path in files.items():
        frequency, magnitude, phase = read_loop(path)
        try:
            cross, margin = crossover(frequency, magnitude, phase)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[corner] = (frequency, magnitude, phase, cross, margin)
    kind = one_kind([path.parent for path in files.values()], "loops")
    limit = locked_row("stability_main")["min"]
    return {"curves": curves, "missing": missing, "kind": kind, "limit": limit}


def gain_data(runs):
    path, samples = find_samples(runs, "gain_mismatch")
    order = locked_corners()
    row = locked_row("gain_mismatch")
    unknown = sorted(set(samples) - set(order))
    if unknown:
        raise PlotError(f"{path}: gain_mismatch at corners that {LIMITS.name} does not name: {unknown}")
    # the netlist from the sampled dc runs beside that values.csv
    sampled = [folder for folder in (path.parent / "dc").glob("*_sample_*") if folder.is_dir()]
    if not sampled:
        raise PlotError(f"no sampled dc run beside {path}")
    return {
        "samples": {corner: samples[corner] for corner in order if corner in samples},
        "missing": [corner for corner in order if corner not in samples],
        "low": row["min"],
        "high": row["max"],
        "kind": one_kind(sampled, "dc"),
    }


# drawing


def figure(rows=1):
    handle = Figure(figsize=SIZE, dpi=DPI)
    axes = handle.subplots(rows, 1, squeeze=False)
    return handle, axes[:, 0]


def save(handle, path: Path, source: str, kind: str):
    handle.text(0.99, 0.005, f"{NETLISTS[kind][1]}; run {source}", ha="right", va="bottom", fontsize=6,
                color="0.4")
    handle.tight_layout(rect=(0, 0.03, 1, 1))
    handle.savefig(path, dpi=DPI, metadata={"Software": "cfia/plots.py", "Source": source})


def corners_note(shown, missing):
    note = f"at {', '.join(shown)}"
    return note + (f"; {', '.join(missing)} gave none" if missing else "")


def draw_thd(data, path, source):
    handle, (axis,) = figure()
    frequency = data["order"] * FREQ / 1e3
    axis.vlines(frequency, FLOOR_DB, data["output_db"], color="C0", lw=2)
    axis.plot(frequency, data["output_db"], "o", color="C0", ms=5, label="output")
    axis.plot(frequency, data["input_db"], "_", color="0.3", ms=12, mew=1.5, label="input times 16")
    axis.set_xticks(frequency)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB of the output fundamental")
    axis.set_ylim(FLOOR_DB, 5)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Harmonics at tt, 10 kHz, 150 mVpp in, THD {data['thd_db']:.1f} dB", fontsize=10)
    save(handle, path, source, data["kind"])


def draw_wake(data, path, source):
    handle, (whole, zoom) = figure(2)
    time = data["time"] * 1e6
    whole.plot(time, data["vout"], color="C0", lw=1, label="vout")
    whole.plot(time, GAIN * data["vin"], color="0.5", lw=1, ls="--", label="16 vin")
    high = data["pd"] > data["pd"].max() / 2
    whole.fill_between(time, 0, 1, where=high, transform=whole.get_xaxis_transform(), color="C1", alpha=0.15,
                       label="pd")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="upper left", fontsize=7, ncol=3)
    whole.grid(alpha=0.3)

    after = (data["time"] >= data["release"] - 1e-6) & (data["time"] <= data["release"] + 12e-6)
    since = (data["time"][after] - data["release"]) * 1e6
    zoom.plot(since, data["vout"][after], color="C0", lw=1)
    band = BAND * abs(data["final"])
    for edge in (data["final"] - band, data["final"] + band):
        zoom.axhline(edge, color="C3", lw=0.8, ls=":")
    zoom.axvline(data["wake"] * 1e6, color="C3", lw=0.8)
    zoom.set_ylim(data["final"] - 20 * band, data["final"] + 20 * band)
    zoom.set_xlabel("time after the last power-down release (us)")
    zoom.set_ylabel("vout (V)")
    zoom.grid(alpha=0.3)
    whole.set_title(f"Burst at tt, wake-up to 0.1% in {data['wake'] * 1e6:.2f} us", fontsize=10)
    save(handle, path, source, data["kind"])


def draw_trim(data, path, source):
    handle, (transfer, steps) = figure(2)
    for corner, (code, offset) in data["curves"].items():
        transfer.plot(code, offset * 1e3, lw=1.2, label=corner)
        steps.plot(code[1:], np.diff(offset) * 1e6, lw=0.8, label=corner)
    transfer.set_ylabel("offset (mV)")
    transfer.grid(alpha=0.3)
    transfer.legend(loc="upper left", fontsize=8)
    steps.set_xlabel("trim code")
    steps.set_ylabel("step (uV)")
    steps.grid(alpha=0.3)
    transfer.set_title(
        f"Input-referred offset against trim code, input switch in trim\n"
        f"{corners_note(data['curves'], data['missing'])}",
        fontsize=10,
    )
    save(handle, path, source, data["kind"])


def draw_gain(data, path, source):
    handle, (axis,) = figure()
    for corner, values in data["samples"].items():
        axis.plot(np.arange(1, len(values) + 1), values, "o", ms=4, label=corner)
    for bound in (data["low"], data["high"]):
        axis.axhline(bound, color="C3", lw=0.8, ls="--")
    axis.axhline(GAIN, color="0.5", lw=0.8)
    axis.set_ylim(data["low"] - 0.04, data["high"] + 0.04)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("gain (V/V)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8, ncol=3)
    axis.xaxis.get_major_locator().set_params(integer=True)
    axis.set_title(
        f"Closed-loop gain over the mismatch samples, limits dashed\n"
        f"{corners_note(data['samples'], data['missing'])}",
        fontsize=10,
    )
    save(handle, path, source, data["kind"])


def draw_loop(data, path, source):
    handle, (magnitude_axis, phase_axis) = figure(2)
    notes = []
    for corner, (frequency, magnitude, phase, cross, margin) in data["curves"].items():
        line = magnitude_axis.semilogx(frequency, magnitude, lw=1.2, label=corner)[0]
        phase_axis.semilogx(frequency, phase, lw=1.2, color=line.get_color())
        phase_axis.plot(cross, margin - 180, "o", ms=4, color=line.get_color())
        notes.append(f"{corner} {cross / 1e3:.0f} kHz, {margin:.1f} deg")
    magnitude_axis.axhline(0, color="0.5", lw=0.8)
    magnitude_axis.set_ylabel("loop gain (dB)")
    magnitude_axis.grid(alpha=0.3, which="both")
    magnitude_axis.legend(loc="upper right", fontsize=8)
    limit = data["limit"]
    phase_axis.axhline(limit - 180, color="C3", lw=0.8, ls="--", label=f"{limit:g} deg margin")
    phase_axis.legend(loc="lower left", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.grid(alpha=0.3, which="both")
    magnitude_axis.set_title(
        f"Main loop gain, crossover {'; '.join(notes)}\n{corners_note(data['curves'], data['missing'])}",
        fontsize=10,
    )
    save(handle, path, source, data["kind"])


CURVES = {
    "thd_spectrum": (thd_data, draw_thd),
    "wakeup": (wake_data, draw_wake),
    "trim_transfer": (trim_data, draw_trim),
    "gain_mismatch": (gain_data, draw_gain),
    "loop_main": (loop_data, draw_loop),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="datasheet results table and curves from signoff run folders")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of signoff, each with spec/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for results.rst and the PNGs")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the runs")
    parser.add_argument("--name", help="how the table and plots name the run, by default its folders")
    args = parser.parse_args(argv)

    # everything is read before anything is written, so a bad run leaves no partial set
    source = args.name or " ".join(str(run) for run in args.runs)
    try:
        table = results_rst(args.runs, args.config, args.name)
        data = {name: read(args.runs) for name, (read, _) in CURVES.items()}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "results.rst").write_text(table)
    print(args.out / "results.rst")
    for name, (_, draw) in CURVES.items():
        path = args.out / f"{name}.png"
        draw(data[name], path, source)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
