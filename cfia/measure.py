"""THD and settling measurements on waveforms written by ngspice's wrdata.

The decks write their waveforms with `set wr_singlescale` and `set wr_vecnames`, so a file holds one header
line of vector names and then one row a time point. Every reader here refuses an empty, short or garbled
record instead of returning a number.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SAMPLES_PER_PERIOD = 512


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read_wave(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file by vector name; the first column is the time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: empty waveform")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    columns["time"] = time
    return columns


def column(wave: dict[str, np.ndarray], name: str) -> np.ndarray:
    try:
        return wave[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform (has {sorted(wave)})") from None


def last_periods(time, value, freq: float, periods: int):
    """Resample the last whole periods of a record onto a uniform grid."""
    span = periods / freq
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(
            f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods of {freq:.3g} Hz"
        )
    count = periods * SAMPLES_PER_PERIOD
    grid = time[-1] - span + np.arange(count) * span / count
    if np.count_nonzero(time >= grid[0]) < 4 * periods:
        raise MeasureError("too few time points in the measured periods")
    return np.interp(grid, time, value)


def harmonics(time, value, freq: float, periods: int, count: int = 9) -> np.ndarray:
    """Complex amplitudes of the fundamental (index 1) up to harmonic `count`, index 0 the mean."""
    samples = last_periods(time, value, freq, periods)
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = [0] + [order * periods for order in range(1, count + 1)]
    amplitudes = spectrum[bins] * 2
    amplitudes[0] /= 2
    return amplitudes


def thd_db(time, value, freq: float, periods: int = 2, count: int = 9) -> float:
    amplitudes = harmonics(time, value, freq, periods, count)
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    distortion = math.sqrt(sum(abs(amplitude) ** 2 for amplitude in amplitudes[2:]))
    return 20 * math.log10(max(distortion, 1e-300) / fundamental)


def checked_thd(time, output, stimulus, freq: float, expected_gain: float, periods: int = 2, count: int = 9):
    """THD of the output, once its fundamental gain has the expected size and sign; returns both."""
    gain = fundamental_gain(time, output, stimulus, freq, periods)
    check_gain(gain, expected_gain)
    return thd_db(time, output, freq, periods, count), gain


def fundamental_gain(time, output, stimulus, freq: float, periods: int = 2) -> complex:
    """Output over stimulus at the fundamental, as a complex ratio."""
    reference = harmonics(time, stimulus, freq, periods, 1)[1]
    if abs(reference) == 0:
        raise MeasureError("the stimulus has no fundamental")
    return harmonics(time, output, freq, periods, 1)[1] / reference


def check_gain(gain: complex, expected: float, tolerance: float = 0.2) -> None:
    """Refuse a fundamental of the wrong size or sign: a swapped output or a lost factor of 2."""
    if abs(gain.real - expected) > tolerance * abs(expected) or abs(gain.imag) > tolerance * abs(expected):
        raise MeasureError(f"fundamental gain {gain.real:.4g}{gain.imag:+.4g}j, expected {expected:.4g}")


def settling_time(time, value, start: float, band: float, final: float | None = None, hold: float = 0.0) -> float:
    """Time from `start` until the value enters `final` +- `band` for the rest of the record.

    `final` defaults to the last value. The record must run on for `hold` seconds after the entry.
    """
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"the record ends before {start:.3g} s")
    time, value = time[after], value[after]
    target = value[-1] if final is None else final
    outside = np.nonzero(np.abs(value - target) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(value) - 1:
        raise MeasureError("the value is outside its band at the end of the record")
    # entry between the last point outside and the next one
    before, inside = value[last] - target, value[last + 1] - target
    edge = band if before > 0 else -band
    share = (before - edge) / (before - inside) if before != inside else 1.0
    entry = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - entry < hold:
        raise MeasureError(f"the record ends {time[-1] - entry:.3g} s after entry, short of {hold:.3g} s")
    return entry - start


def check_settled_end(time, value, window: float, band: float) -> None:
    """Refuse a record whose last `window` seconds move by more than a quarter of the band around its last value.

    The settling time is taken against the last value, so a slow tail still running at the end of the
    record would otherwise read as settled. A tail much slower than the window can still pass, so the
    window should be a few times the slowest time constant expected.
    """
    if window <= 0 or band <= 0:
        raise MeasureError("the end window and the band must be positive")
    if time[-1] - time[0] < window:
        raise MeasureError(f"the record of {time[-1] - time[0]:.3g} s is shorter than the end window")
    tail = value[time >= time[-1] - window]
    drift = np.max(np.abs(tail - value[-1]))
    if drift > band / 4:
        raise MeasureError(
            f"the value still moves {drift:.3g} in the last {window:.3g} s, more than a quarter of the band {band:.3g}"
        )


def transfer_gain(vin, vout, span: float) -> float:
    """Slope of a DC transfer between -span and +span."""
    if vin.min() > -span or vin.max() < span:
        raise MeasureError(f"the sweep does not reach +-{span:.3g} V")
    return (np.interp(span, vin, vout) - np.interp(-span, vin, vout)) / (2 * span)


def linear_swing(vin, vout, tolerance: float = 0.01) -> float:
    """Output span around zero input over which the incremental gain stays within `tolerance` of its centre value."""
    if len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("the sweep must rise and hold at least five points")
    middle = 0.5 * (vin[1:] + vin[:-1])
    slope = np.diff(vout) / np.diff(vin)
    centre = np.interp(0.0, middle, slope)
    if centre == 0:
        raise MeasureError("no gain at zero input")
    inside = np.abs(slope / centre - 1) <= tolerance
    start = int(np.searchsorted(middle, 0.0))
    start = min(start, len(middle) - 1)
    if not inside[start]:
        raise MeasureError("the incremental gain is off at zero input")
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = start
    while high < len(middle) - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == len(middle) - 1:
        raise MeasureError("the sweep ends before the gain leaves its band")
    return abs(vout[high + 1] - vout[low])


def last_fall(time, value) -> float:
    """Time of the last falling crossing through half the vector's highest value."""
    level = value.max() / 2
    if level <= 0:
        raise MeasureError("the release vector never rises")
    falls = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
    if len(falls) == 0:
        raise MeasureError("the release vector never falls")
    index = falls[-1]
    share = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def worst(values: list[float]) -> float:
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values)


def run_dir() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def thd_command(args) -> None:
    wave = read_wave(run_dir() / args.wave)
    time, output = wave["time"], column(wave, args.output)
    thd, gain = checked_thd(time, output, column(wave, args.stimulus), args.freq, args.gain, args.periods)
    print(f"thd_db = {thd:.3f}")
    print(f"thd_gain = {gain.real:.5f}")


def burst_command(args) -> None:
    wave = read_wave(run_dir() / args.wave)
    time = wave["time"]
    outputs = [column(wave, name) for name in args.output or ["vout"]]
    release = args.release if args.release_vector is None else last_fall(time, column(wave, args.release_vector))
    for output in outputs:
        check_settled_end(time, output, args.end_window, args.band * abs(output[-1]))
    wake = worst(
        [settling_time(time, output, release, args.band * abs(output[-1]), hold=args.hold) for output in outputs]
    )
    error = (outputs[0][-1] - args.gain * column(wave, args.stimulus)[-1]) / args.full_scale * 100
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"error_pct = {abs(error):.4f}")


def recoveries(time, value, segments: list[tuple[float, float]], band: float, hold: float) -> list[float]:
    """Settling time after each release, each segment (release, end) judged against its own last value."""
    if not segments:
        raise MeasureError("no segments")
    times = []
    for start, end in segments:
        if end <= start:
            raise MeasureError(f"segment {start:.3g} to {end:.3g} s runs backwards")
        if end > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the record ends before {end:.3g} s")
        inside = time <= end
        segment_time, segment_value = time[inside], value[inside]
        final = segment_value[-1]
        if final == 0:
            raise MeasureError(f"the output settles at zero after {start:.3g} s")
        times.append(settling_time(segment_time, segment_value, start, band * abs(final), hold=hold))
    return times


def segment(text: str) -> tuple[float, float]:
    try:
        start, end = (float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"segment {text!r} is not START,END in seconds") from None
    return start, end


def overload_command(args) -> None:
    wave = read_wave(run_dir() / args.wave)
    times = recoveries(wave["time"], column(wave, args.output), args.segment, args.band, args.hold)
    for index, seconds in enumerate(times):
        print(f"recovery{index + 1}_us = {seconds * 1e6:.4f}")
    print(f"recovery_us = {worst(times) * 1e6:.4f}")


def dc_command(args) -> None:
    wave = read_wave(run_dir() / args.wave)
    vin, vout = column(wave, args.stimulus), column(wave, args.output)
    if args.after is not None:
        later = wave["time"] > args.after
        vin, vout = vin[later], vout[later]
    print(f"gain = {transfer_gain(vin, vout, args.span):.5f}")
    print(f"swing_vpp = {linear_swing(vin, vout):.4f}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="THD and settling from a wrdata waveform")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="THD of the last whole periods")
    thd.add_argument("wave", help="wrdata file, relative to the run folder")
    thd.add_argument("--freq", type=float, required=True)
    thd.add_argument("--periods", type=int, default=2)
    thd.add_argument("--output", default="vout")
    thd.add_argument("--stimulus", default="vin")
    thd.add_argument("--gain", type=float, required=True, help="expected gain from stimulus to output")
    thd.set_defaults(run=thd_command)

    burst = commands.add_parser("burst", help="wake-up settling and final error")
    burst.add_argument("wave")
    release = burst.add_mutually_exclusive_group(required=True)
    release.add_argument("--release", type=float, help="power-down release time, s")
    release.add_argument("--release-vector", help="power-down vector whose last fall is the release")
    burst.add_argument("--band", type=float, default=1e-3, help="settling band, share of the final value")
    burst.add_argument("--hold", type=float, default=1e-6, help="time the record must run on after entry, s")
    burst.add_argument(
        "--end-window", type=float, default=5e-6, help="time at the end over which the value must hold still, s"
    )
    burst.add_argument("--output", action="append", help="vector that must settle; the first gives the error")
    burst.add_argument("--stimulus", default="vin")
    burst.add_argument("--gain", type=float, default=16.0)
    burst.add_argument("--full-scale", type=float, default=2.4, help="differential full scale, V")
    burst.set_defaults(run=burst_command)

    overload = commands.add_parser("overload", help="settling after each overload's release")
    overload.add_argument("wave")
    overload.add_argument("--segment", type=segment, action="append", required=True,
                          help="release and end of one recovery, START,END in s")
    overload.add_argument("--band", type=float, default=1e-3, help="settling band, share of the final value")
    overload.add_argument("--hold", type=float, default=1e-6, help="time the segment must run on after entry, s")
    overload.add_argument("--output", default="vout")
    overload.set_defaults(run=overload_command)

    dc = commands.add_parser("dc", help="gain and linear swing of a DC transfer")
    dc.add_argument("wave")
    dc.add_argument("--span", type=float, default=0.06, help="gain between -span and +span of input, V")
    dc.add_argument("--after", type=float, help="for a transient ramp: use only points after this time, s")
    dc.add_argument("--output", default="vout")
    dc.add_argument("--stimulus", default="vin")
    dc.set_defaults(run=dc_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
