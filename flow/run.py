"""Offset-search logic through the kit's stock OpenROAD flow, with its violations, slacks and leakage."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "cfia_trim_sar"
PLATFORM = "ihp-sg13g2"
FLOW_FILES = ["config.mk", "constraint.sdc", "tracks.tcl", "fastroute.tcl"]
RTL = Path("logic/cfia_trim_sar.sv")
CORNERS = ["slow", "fast"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(Exception):
    pass


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def make_variable(name, work, env):
    output = subprocess.run(
        ["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={work}/config.mk", f"print-{name}"],
        cwd=work, env=env, capture_output=True, text=True,
    )
    prefix = f"{name}: "
    for line in output.stdout.splitlines():
        if line.startswith(prefix) and line[len(prefix):].strip():
            return line[len(prefix):].split()
    raise FlowError(f"the flow does not give {name}: {output.stderr.strip()}")


def metric(work, step, key):
    path = work / "logs" / PLATFORM / DESIGN / "base" / f"{step}.json"
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return int(metrics[key])


def drc_count(report):
    if not report.is_file():
        raise FlowError(f"missing DRC report {report}")
    root = ElementTree.parse(report).getroot()
    if root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{report} has no categories or items")
    return len(root.find("items").findall("item"))


def corner_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("setup_slack_ns", "hold_slack_ns", "leakage_w", "drv_violations"):
        if name not in figures or not math.isfinite(figures[name]):
            raise FlowError(f"{log} gives no finite {name}")
    if abs(figures["setup_slack_ns"]) > 1e6 or abs(figures["hold_slack_ns"]) > 1e6:
        raise FlowError(f"{log}: a slack of over 1 ms means no path was timed")
    return figures


def main():
    root = Path.cwd()
    out = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow")).resolve()
    work = out / "orfs"
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # run folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy(root / "flow" / name, work / name)
    shutil.copy(root / RTL, work / RTL.name)

    # yosys-abc hangs with a long TMPDIR or a dumb terminal
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") in ("", "dumb"):
        env["TERM"] = "xterm"
    start = time.monotonic()

    # synthesis to the finished layout
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={work}/config.mk"], work / "flow.log", work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # The density rules are left out, because a block this small is filled with the chip.
    drc_report = work / "drc.lyrdb"
    run(
        ["klayout", "-b",
         "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1",
         "-r", make_variable("KLAYOUT_DRC_FILE", work, env)[0]],
        work / "drc.log", work, env,
    )

    # each corner in its own OpenROAD process
    corners = {}
    for corner in CORNERS:
        corner_env = dict(
            env,
            CORNER_LIBERTY=" ".join(make_variable(f"{corner.upper()}_LIB_FILES", work, env)),
            FINAL_ODB=str(results / "6_final.odb"),
            FINAL_SPEF=str(results / "6_final.spef"),
            FLOW_SDC=str(work / "constraint.sdc"),
        )
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(root / "flow" / "timing.tcl")], log, work, corner_env)
        corners[corner] = corner_figures(log)

    route = metric(work, "5_2_route", "detailedroute__route__drc_errors")
    antenna = metric(work, "5_2_route", "detailedroute__antenna__violating__nets")
    antenna += metric(work, "5_2_route", "detailedroute__antenna__violating__pins")
    placement = metric(work, "3_5_place_dp", "detailedplace__design__violations")
    placement += metric(work, "4_1_cts", "cts__design__violations")
    electrical = sum(int(figures["drv_violations"]) for figures in corners.values())
    layout = drc_count(drc_report)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"detailed routing DRC: {route}")
    print(f"antenna nets and pins: {antenna}")
    print(f"placement and clock-tree placement: {placement}")
    print(f"slew, capacitance and fanout at both corners: {electrical}")
    print(f"KLayout minimal deck without density rules: {layout}")
    print(f"flow wall time: {time.monotonic() - start:.0f} s, CPU time: {cpu.ru_utime + cpu.ru_stime:.0f} s")

    # the sum of the five counts above
    print(f"violations = {route + antenna + placement + electrical + layout}")
    for corner, figures in corners.items():
        slack = min(figures["setup_slack_ns"], figures["hold_slack_ns"])
        print(f"slack_{corner}_ns = {slack:.4f}")
    print(f"leakage_nw = {max(figures['leakage_w'] for figures in corners.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, ElementTree.ParseError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
