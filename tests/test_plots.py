import math
import shutil
import struct

import numpy as np
import pytest

from cfia import plots
from cfia.plots import PlotError

CASES = plots.Path(__file__).parent / "cases" / "plots"
CONFIG = CASES / "config.toml"
FREQ = 10e3

# bench, run folder and the cells file it gets
FOLDERS = [
    ("thd", "tt", "cells_extracted.spice"),
    ("burst", "tt", "cells_extracted.spice"),
    ("trim", "tt", "cells_extracted.spice"),
    ("trim", "ff_hot", "cells_extracted.spice"),
    ("loops", "tt", "cells_extracted.spice"),
    ("loops", "ff_hot", "cells_extracted.spice"),
    ("dc", "tt_sample_1", "cells_extracted.spice"),
    ("dc", "tt_sample_2", "cells_extracted.spice"),
    ("dc", "ff_hot_sample_1", "cells_extracted.spice"),
    ("dc", "ff_hot_sample_2", "cells_extracted.spice"),
    ("comp", "tt_sample_1", "cells_comparator.spice"),
    ("comp", "tt_sample_2", "cells_comparator.spice"),
    ("logic", "tt", "cells_logic.spice"),
]

TRIM_STEPS = {"tt": 110e-6, "ff_hot": 120e-6}
TAU = 0.4e-6
RELEASE = 10e-6
POLES = (1e3, 2e6)
DC_GAIN = 1000.0


def write_wave(path, names, *columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def sine_record(third_db=-60.0, sign=1.0):
    """Stimulus and output with a known third harmonic on an uneven time grid, as ngspice writes it."""
    rng = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, 8000))])
    time *= 3.2 / FREQ / time[-1]
    phase = 2 * math.pi * FREQ * time
    vin = 0.075 * np.sin(phase)
    third = 10 ** (third_db / 20) * 16 * 0.075
    vout = sign * 16 * vin + third * np.sin(3 * phase)
    return time, vin, vout


def burst_record():
    """Power-down from 2 to 3 us and from 5 to 10 us, then a settling of time constant TAU to 0.96 V."""
    step = 10e-9
    time = np.arange(4001) * step
    pd = np.where((time > 2e-6) & (time < 3e-6) | (time > 5e-6) & (time < RELEASE), 1.2, 0.0)
    pd[round(RELEASE / step)] = 0.6
    since = np.maximum(time - RELEASE, 0)
    vout = np.where(time > RELEASE, 0.96 * (1 - np.exp(-since / TAU)), 0.0)
    vin = np.full_like(time, 0.06)
    return time, vout, vin, pd


def loop_record():
    frequency = 10 ** np.linspace(2, 8, 241)
    loop = DC_GAIN / ((1 + 1j * frequency / POLES[0]) * (1 + 1j * frequency / POLES[1]))
    return frequency, 20 * np.log10(np.abs(loop)), np.unwrap(np.angle(loop)) * 180 / math.pi


def loop_answer():
    """Crossover and phase margin of the two-pole loop, from |T| = 1 solved as a quadratic in f squared."""
    first, second = (1 / pole**2 for pole in POLES)
    square = np.max(np.roots([first * second, first + second, 1 - DC_GAIN**2]).real)
    crossover = math.sqrt(square)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in POLES)
    return crossover, margin


@pytest.fixture
def run(tmp_path):
    """A small run folder in signoff's layout, with waveforms of known answers."""
    spec = tmp_path / "run" / "spec"
    for bench, folder, cells in FOLDERS:
        (spec / bench / folder).mkdir(parents=True)
        shutil.copy(CASES / cells, spec / bench / folder / "cells.spice")
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "table.md", spec / "table.md")

    write_wave(spec / "thd" / "tt" / "thd.txt", ["time", "vin", "vout"], *sine_record())
    write_wave(spec / "burst" / "tt" / "burst.txt", ["time", "vout", "vin", "pd"], *burst_record())
    code = np.arange(512)
    for corner, step in TRIM_STEPS.items():
        write_wave(spec / "trim" / corner / "trim.txt", ["code", "offset"], code, (code - 256) * step + 3e-4)
    write_wave(spec / "loops" / "ff_hot" / "loop_main.txt", ["frequency", "magnitude", "phase"], *loop_record())
    return tmp_path / "run"


# netlists


def test_netlist_kinds(run):
    folder = run / "spec" / "thd" / "tt"
    assert plots.netlist_kind(folder) == "extracted"
    for cells, kind in (("cells_schematic.spice", "schematic"), ("cells_comparator.spice", "schematic"),
                        ("cells_logic.spice", "none")):
        shutil.copy(CASES / cells, folder / "cells.spice")
        assert plots.netlist_kind(folder) == kind


def test_garbled_or_missing_cells_file_fails(run):
    folder = run / "spec" / "thd" / "tt"
    shutil.copy(CASES / "cells_garbled.spice", folder / "cells.spice")
    with pytest.raises(PlotError, match="header"):
        plots.netlist_kind(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(PlotError, match="no cells.spice"):
        plots.netlist_kind(folder)


def test_changed_conditions_are_not_taken_for_a_corner(run):
    (run / "spec" / "thd" / "tt_vdd_3.0").mkdir()
    with pytest.raises(PlotError, match="not a corner"):
        plots.find_runs([run], "thd")


# curves


def test_thd_reads_the_known_third_harmonic(run):
    data = plots.thd_data([run])
    assert data["thd_db"] == pytest.approx(-60.0, abs=0.5)
    assert data["output_db"][2] == pytest.approx(-60.0, abs=0.5)
    assert data["output_db"][0] == pytest.approx(0.0)
    assert data["kind"] == "extracted"


def test_thd_with_reversed_output_fails(run):
    time, vin, vout = sine_record(sign=-1.0)
    write_wave(run / "spec" / "thd" / "tt" / "thd.txt", ["time", "vin", "vout"], time, vin, vout)
    with pytest.raises(PlotError, match="fundamental gain"):
        plots.thd_data([run])


def test_thd_without_its_waveform_fails(run):
    (run / "spec" / "thd" / "tt" / "thd.txt").unlink()
    with pytest.raises(PlotError, match="no such waveform"):
        plots.thd_data([run])


def test_wake_reads_the_known_settling(run):
    data = plots.wake_data([run])
    assert data["release"] == pytest.approx(RELEASE, rel=1e-9)
    assert data["wake"] == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_wake_still_drifting_at_the_end_fails(run):
    time, vout, vin, pd = burst_record()
    vout = vout + 0.05 * time / time[-1]
    write_wave(run / "spec" / "burst" / "tt" / "burst.txt", ["time", "vout", "vin", "pd"], time, vout, vin, pd)
    with pytest.raises(PlotError, match="short of"):
        plots.wake_data([run])


def test_trim_curves_and_the_corner_without_one(run):
    data = plots.trim_data([run])
    assert list(data["curves"]) == ["tt", "ff_hot"]
    assert data["missing"] == ["ss_cold"]
    for corner, step in TRIM_STEPS.items():
        assert np.diff(data["curves"][corner][1]) == pytest.approx(np.full(511, step))


def test_trim_with_codes_out_of_order_fails(run):
    code = np.arange(512)
    code[[10, 11]] = code[[11, 10]]
    write_wave(run / "spec" / "trim" / "tt" / "trim.txt", ["code", "offset"], code, code * 1e-4)
    with pytest.raises(PlotError, match="codes"):
        plots.trim_data([run])


def test_loop_reads_the_known_crossover_and_margin(run):
    data = plots.loop_data([run])
    assert list(data["curves"]) == ["ff_hot"]
    assert data["missing"] == ["tt", "ss_cold"]
    crossover, margin = loop_answer()
    assert data["curves"]["ff_hot"][3] == pytest.approx(crossover, rel=0.01)
    assert data["curves"]["ff_hot"][4] == pytest.approx(margin, abs=0.5)
    assert data["limit"] == 60.0


def test_loop_with_no_corner_fails(run):
    (run / "spec" / "loops" / "ff_hot" / "loop_main.txt").unlink()
    with pytest.raises(PlotError, match="no run of loops has loop_main.txt"):
        plots.loop_data([run])


def test_loop_that_never_crosses_fails(run):
    frequency, magnitude, phase = loop_record()
    write_wave(run / "spec" / "loops" / "ff_hot" / "loop_main.txt", ["frequency", "magnitude", "phase"],
               frequency, magnitude + 200, phase)
    with pytest.raises(PlotError, match="never falls"):
        plots.loop_data([run])


def test_gain_samples_in_sample_order(run):
    data = plots.gain_data([run])
    assert data["samples"] == {"tt": [15.99, 16.01], "ff_hot": [16.02, 15.98]}
    assert data["missing"] == ["ss_cold"]
    assert (data["low"], data["high"]) == (15.84, 16.16)
    assert data["kind"] == "extracted"


def test_garbled_or_missing_values_fail(run):
    values = run / "spec" / "values.csv"
    shutil.copy(CASES / "values_garbled.csv", values)
    with pytest.raises(PlotError, match="not a number"):
        plots.gain_data([run])
    values.unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.gain_data([run])


# results table


def test_results_table(run):
    text = plots.results_rst([run], CONFIG)
    lines = text.splitlines()
    assert lines[0] == f".. generated by cfia/plots.py from {run}"
    cells = []
    for line in lines:
        if line.startswith("   * -"):
            cells.append([line[6:].strip()])
        elif line.startswith("     -"):
            cells[-1].append(line[6:].strip())
    assert len(cells) == 6
    assert all(len(row) == 9 for row in cells)
    assert cells[0][-1] == "Netlist"
    assert [row[-1] for row in cells[1:]] == ["extracted core", "extracted core", "schematic", "", "none"]
    assert cells[2][2:5] == ["16.02", "V/V", "ff\\_hot sample 1"]


def test_results_refuse_a_worst_that_is_no_value(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| -99.5 | dB | tt |", "| -98.5 | dB | tt |"))
    with pytest.raises(PlotError, match="none of its values"):
        plots.results_rst([run], CONFIG)


def test_results_refuse_a_value_missing_from_the_table(run):
    table = run / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "Logic" not in line) + "\n")
    with pytest.raises(PlotError, match="not in table.md"):
        plots.results_rst([run], CONFIG)


def test_results_refuse_a_row_unknown_to_the_configuration(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| bandwidth |", "| Bandwidth |"))
    with pytest.raises(PlotError, match="not in"):
        plots.results_rst([run], CONFIG)


def test_garbled_or_missing_table_fails(run):
    table = run / "spec" / "table.md"
    shutil.copy(CASES / "table_garbled.md", table)
    with pytest.raises(PlotError, match="not a table line"):
        plots.results_rst([run], CONFIG)
    table.unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.results_rst([run], CONFIG)


def test_lone_punctuation_is_escaped():
    assert plots.escape("%") == "\\%"
    assert plots.escape("ff_hot") == "ff\\_hot"
    assert plots.escape("at most 2") == "at most 2"


# whole command


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_main_writes_the_table_and_every_curve(run, tmp_path):
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--config", str(CONFIG)]) == 0
    assert (out / "results.rst").read_text().startswith(".. generated by cfia/plots.py from ")
    for name in plots.CURVES:
        assert png_size(out / f"{name}.png") == (640, 400)


def test_main_writes_nothing_from_a_bad_run(run, tmp_path):
    (run / "spec" / "burst" / "tt" / "burst.txt").unlink()
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--config", str(CONFIG)]) == 1
    assert not out.exists()
