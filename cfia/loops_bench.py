"""Loop-gain bench: the local loops are broken inside a copy of the drawn core's netlist."""

import os
import re
import sys
from pathlib import Path

from cfia.kit import ROOT, run_ngspice
from cfia.model_bench import BenchError, compose, figures_of

DECK = ROOT / "bench" / "loops.sp"
FIGURES = [
    "pm_main_deg",
    "crossover_khz",
    "loop_30k_db",
    "pm_cm_deg",
    "cm_crossover_khz",
    "pm_gm_in_deg",
    "gm_in_crossover_mhz",
    "pm_gm_fb_deg",
    "gm_fb_crossover_mhz",
]
RUNS = ["main", "cm_voltage", "cm_current", "in_voltage", "in_current", "fb_voltage", "fb_current"]

# (loop, transconductor, its source node and output node in the core)
LOOPS = [("in", "xgm1", "s1p", "fp"), ("fb", "xgm2", "s2p", "fn")]
FINGERS = 4
MOS = re.compile(r"sg13_(hv|lv)_[np]mos", re.IGNORECASE)

# Windows of the running point, as in the deck's first run. It draws 282 to 490 uA with its outputs
# at 1.02 to 1.40 V over the corners and draws, the amplifier off draws under 1 uA, and the
# comparator's latch at its balance adds about 375 uA at ff_hot.
CURRENT_UA = (200.0, 650.0)
COMMON_V = (0.7, 1.8)
READY_FRACTION = 0.9
LATCH_FRACTION = 0.5

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:")
METHOD_NOTES = [
    ("transient op finished", "transient start"),
    ("source stepping completed", "source stepping"),
    ("gmin stepping completed", "gmin stepping"),
]
POINT_LINE = re.compile(r"^point (\w+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def _words(line: str) -> tuple[list[str], str]:
    """Nodes and model of an element line."""
    plain = [word for word in line.split()[1:] if "=" not in word]
    return plain[:-1], plain[-1] if plain else ""


def _block(lines: list[str], name: str) -> tuple[int, int]:
    """First and .ends line of one .subckt NAME."""
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {name}, expected one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return starts[0], end
    raise BenchError(f"{name} has no .ends")


def _probes(loop: str, gate_net: str) -> list[str]:
    return [
        f"vloop_{loop} {gate_net}_gate {gate_net} dc 0 ac 0",
        f"iloop_{loop} 0 {gate_net}_gate dc 0 ac 0",
    ]


def _check_free(text: str, nets: list[str]) -> None:
    taken = [net for net in nets if re.search(rf"(?<![\w.]){net}(?![\w.])", text, re.IGNORECASE)]
    if taken:
        raise BenchError(f"the netlist already has {', '.join(taken)}")


def _extracted(lines: list[str], start: int, end: int) -> list[str]:
    """M3's fingers in the flat core get their gates on a new net."""
    probes = []
    for loop, instance, source, output in LOOPS:
        gate_net = f"{instance}_g3p"
        fingers = []
        for index in range(start + 1, end):
            nodes, model = _words(lines[index])
            if MOS.fullmatch(model) and len(nodes) == 4 and nodes[1].lower() == gate_net:
                fingers.append(index)
                if model.lower() != "sg13_hv_pmos" or {nodes[0].lower(), nodes[2].lower()} != {source, output}:
                    raise BenchError(f"{gate_net} drives '{lines[index]}', which is not a finger of M3")
        if len(fingers) != FINGERS:
            raise BenchError(f"{gate_net} drives {len(fingers)} MOS gates in the extracted core, expected M3's {FINGERS}")
        for index in fingers:
            words = lines[index].split()
            words[2] = f"{gate_net}_gate"
            lines[index] = " ".join(words)
        probes += _probes(loop, gate_net)
    return probes


def _schematic(lines: list[str], start: int, end: int) -> list[str]:
    """M3 of the shared transconductor gets its gate on a new port, which each instance brings out to the core."""
    first, last = _block(lines, "cfia_gm_pair")
    header = lines[first].split()
    ports = [word for word in header[2:] if "=" not in word and word.lower() != "params:"]
    devices = [i for i in range(first + 1, last) if lines[i].split()[0].lower() == "xm3p"]
    if len(devices) != 1:
        raise BenchError(f"cfia_gm_pair holds {len(devices)} devices xm3p, expected one")
    nodes, model = _words(lines[devices[0]])
    if [node.lower() for node in nodes] != ["sp", "g3p", "fp", "vdd"] or model.lower() != "sg13_hv_pmos":
        raise BenchError(f"xm3p of cfia_gm_pair is '{lines[devices[0]]}', expected sp g3p fp vdd sg13_hv_pmos")
    _check_free("\n".join(lines[first:last]), ["g3p_gate"])
    words = lines[devices[0]].split()
    words[2] = "g3p_gate"
    lines[devices[0]] = " ".join(words)
    lines[first] = " ".join(header[:2] + ports + ["g3p", "g3p_gate"] + header[2 + len(ports):])

    users = [i for i, line in enumerate(lines) if line.strip() and not line.startswith(("*", "."))
             and _words(line)[1].lower() == "cfia_gm_pair"]
    probes = []
    for loop, instance, source, output in LOOPS:
        found = [i for i in users if lines[i].split()[0].lower() == instance]
        if len(found) != 1 or not start < found[0] < end:
            raise BenchError(f"cfia_core holds {len(found)} instances {instance} of cfia_gm_pair, expected one")
        nodes, model = _words(lines[found[0]])
        pins = dict(zip([port.lower() for port in ports], [node.lower() for node in nodes]))
        if len(nodes) != len(ports) or pins["sp"] != source or pins["fp"] != output:
            raise BenchError(f"'{lines[found[0]]}' does not join sp to {source} and fp to {output}")
        gate_net = f"{instance}_g3p"
        _check_free("\n".join(lines[start:end]), [gate_net])
        words = lines[found[0]].split()
        at = words.index(model)
        lines[found[0]] = " ".join(words[:at] + [gate_net, f"{gate_net}_gate"] + words[at:])
        users.remove(found[0])
        probes += _probes(loop, gate_net)
    if users:
        raise BenchError(f"cfia_gm_pair is also used by '{lines[users[0]]}', whose ports would no longer match")
    return probes


def break_local_loops(text: str) -> str:
    """The cells with both local loops broken at the gates of M3, in the positive half of each transconductor.

    The zero-volt source joins the old gate net (driven by the local amplifier and its compensation
    capacitor) to M3's gates, and the zero-amp source feeds the gate side. At zero injection both
    leave every node where it was, so this is the bench's probe and not a change of the design.
    """
    lines = text.replace("\n+", " ").splitlines()
    start, end = _block(lines, "cfia_core")
    hierarchical = any(_words(line)[1].lower() == "cfia_gm_pair" for line in lines[start + 1:end]
                       if line.strip() and not line.startswith(("*", ".")))
    _check_free(text, [f"{instance}_g3p_gate" for _, instance, _, _ in LOOPS]
                + [f"{kind}loop_{loop}" for loop, *_ in LOOPS for kind in "vi"])
    probes = (_schematic if hierarchical else _extracted)(lines, start, end)
    start, end = _block(lines, "cfia_core")
    note = ["* probes of the local loops at M3's gates, added by the loops bench and not part of the design"]
    lines[end:end] = note + probes
    return "\n".join(lines) + "\n"


def points(log: str) -> dict[str, tuple[float, float, float, bool, float]]:
    """Supply current (uA), output common mode, ready, whether the transient start found it, and the
    comparator latch's swing, for every ac run."""
    found = {}
    for run, current, common, ready, method, latch in POINT_LINE.findall(log):
        try:
            found[run] = (float(current), float(common), float(ready), float(method) < 0.5, float(latch))
        except ValueError:
            raise BenchError(f"unreadable point of the {run} run") from None
    missing = [run for run in RUNS if run not in found]
    if missing:
        raise BenchError(f"no point printed for the {', '.join(missing)} run")
    return found


def methods(log: str, transient: list[bool]) -> list[str]:
    """How each analysis found its point.

    ngspice writes its notes on stderr, after the whole of stdout in the log, so the notes that end
    each fallback are matched to the runs in order. A run whose Newton converged leaves no note; when
    the count does not match, the method marker alone tells the DC methods from the transient start.
    """
    ends = []
    for line in log.splitlines():
        for note, method in METHOD_NOTES:
            if note in line.lower():
                ends.append(method)
    if len(ends) == len(transient) and all((end == "transient start") == flag for end, flag in zip(ends, transient)):
        return ends
    return ["transient start" if flag else "Newton, gmin or source stepping" for flag in transient]


def supplies(log: str) -> tuple[float, float]:
    """The analog and logic supplies that the deck ran on."""
    values = []
    for name in ("supply", "logic_supply"):
        match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"no {name} in the log")
        values.append(float(match.group(1)))
    return values[0], values[1]


def check(log: str) -> list[str]:
    """One line on each run's point, or BenchError for a point that is not the running one."""
    supply, logic_supply = supplies(log)
    found = points(log)
    names = methods(log, [found[run][3] for run in RUNS])
    report = []
    for run, method in zip(RUNS, names):
        current, common, ready, _, latch = found[run]
        line = f"{run}: {method}, {current:.2f} uA, outputs at {common:.3f} V, ready {ready:.3f} V, latch {latch:.2f} V"
        if not CURRENT_UA[0] < current < CURRENT_UA[1]:
            raise BenchError(f"{line}: supply current outside {CURRENT_UA[0]:g} to {CURRENT_UA[1]:g} uA")
        if not COMMON_V[0] < common < COMMON_V[1]:
            raise BenchError(f"{line}: output common mode outside {COMMON_V[0]:g} to {COMMON_V[1]:g} V")
        if ready < READY_FRACTION * logic_supply:
            raise BenchError(f"{line}: ready below {READY_FRACTION:g} of the {logic_supply:g} V logic supply")
        if latch < LATCH_FRACTION * supply:
            raise BenchError(f"{line}: comparator latch at its balance ({latch:.3f} V apart)")
        report.append(line)
    return report


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", Path.cwd()))
    try:
        deck = compose(DECK, {})
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        probed = folder / "cells_probed.spice"
        probed.write_text(break_local_loops(netlist.read_text()))
        include = f".include {netlist}\n"
        if deck.count(include) != 1:
            raise BenchError("the composed deck does not include the netlist once")
        log = run_ngspice(folder, deck.replace(include, f".include {probed}\n"), timeout=None)
        errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
        if errors:
            raise BenchError(f"ngspice: {errors[0].strip()}")
        for line in check(log):
            print(f"point of {line}")
        figures = figures_of(log, FIGURES, DECK.name)
    except (BenchError, OSError, RuntimeError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    elapsed = re.search(r"Total elapsed time \(seconds\) = (\S+)", log)
    if elapsed:
        print(f"ngspice ran for {float(elapsed.group(1)):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
