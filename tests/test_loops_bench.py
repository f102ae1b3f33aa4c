import re
import subprocess

import pytest

from cfia.loops_bench import BenchError, break_local_loops
from cfia.kit import ROOT

CASES = ROOT / "tests" / "cases" / "loops"


def lines_of(text, name):
    """Element lines of one subcircuit, without its header and .ends."""
    block = re.search(rf"(?ms)^\.subckt {name}\b.*?\n(.*?)^\.ends", text)
    return block.group(1).splitlines()


def gate_of(line):
    return line.split()[2]


# extracted core

def test_extracted_fingers_move_to_the_gate_net():
    text = break_local_loops((CASES / "extracted.spice").read_text())
    core = lines_of(text, "cfia_core")
    moved = {line.split()[0]: gate_of(line) for line in core
             if line[0] == "X" and gate_of(line).endswith("_gate")}
    assert moved == {
        "X26": "xgm1_g3p_gate", "X54": "xgm1_g3p_gate", "X129": "xgm1_g3p_gate", "X137": "xgm1_g3p_gate",
        "X7": "xgm2_g3p_gate", "X73": "xgm2_g3p_gate", "X87": "xgm2_g3p_gate", "X158": "xgm2_g3p_gate",
    }


def test_extracted_keeps_the_rest_of_the_gate_net():
    text = break_local_loops((CASES / "extracted.spice").read_text())
    core = lines_of(text, "cfia_core")
    assert "X115 xgm1_g3p vdd cap_cmim l=20u w=20u" in core
    assert "Cw420 s1p xgm1_g3p 1.48153e-15" in core
    assert any(line.startswith("X143 xgm1_g3p xgm1_vcg") for line in core)
    assert any(line.startswith("X30 s1n xgm1_g3n fn") for line in core)


def test_extracted_probes_sit_inside_the_core():
    text = break_local_loops((CASES / "extracted.spice").read_text())
    core = lines_of(text, "cfia_core")
    assert "vloop_in xgm1_g3p_gate xgm1_g3p dc 0 ac 0" in core
    assert "iloop_in 0 xgm1_g3p_gate dc 0 ac 0" in core
    assert "vloop_fb xgm2_g3p_gate xgm2_g3p dc 0 ac 0" in core
    assert "iloop_fb 0 xgm2_g3p_gate dc 0 ac 0" in core
    assert "loop" not in "\n".join(lines_of(text, "cfia_cmfb"))


@pytest.mark.parametrize("old, new, message", [
    ("X54 fp xgm1_g3p s1p", "X54 fp xgm1_g3p_other s1p", "xgm1_g3p drives 3 MOS gates"),
    ("X87 s2p xgm2_g3p fn", "X87 s2n xgm2_g3p fn", "not a finger of M3"),
    ("Cw32 fp xgm1_g3p", "Cw32 fp xgm1_g3p_gate", "already has xgm1_g3p_gate"),
    ("cfia_core", "cfia_other", "0 definitions of cfia_core"),
])
def test_extracted_slips_fail(old, new, message):
    text = (CASES / "extracted.spice").read_text().replace(old, new)
    with pytest.raises(BenchError, match=message):
        break_local_loops(text)


# schematic core

def test_schematic_gate_becomes_a_port():
    text = break_local_loops((CASES / "schematic.spice").read_text())
    assert ".subckt cfia_gm_pair gp gn sp sn fp fn vdd vss ibn ibp g3p g3p_gate" in text
    pair = lines_of(text, "cfia_gm_pair")
    assert "xm3p sp g3p_gate fp vdd sg13_hv_pmos w=40u l=0.45u ng=4" in pair
    assert "xm3n sn g3n fn vdd sg13_hv_pmos w=40u l=0.45u ng=4" in pair
    assert "xccp g3p vdd cap_cmim w=20u l=20u" in pair


def test_schematic_instances_bring_the_gates_out():
    text = break_local_loops((CASES / "schematic.spice").read_text())
    core = lines_of(text, "cfia_core")
    assert "xgm1 inp inn s1p s1n fp fn vdd vss ibn_in ibp_in xgm1_g3p xgm1_g3p_gate cfia_gm_pair" in core
    assert "xgm2 outp outn s2p s2n fn fp vdd vss ibn_fb ibp_fb xgm2_g3p xgm2_g3p_gate cfia_gm_pair" in core
    assert "vloop_in xgm1_g3p_gate xgm1_g3p dc 0 ac 0" in core
    assert "iloop_fb 0 xgm2_g3p_gate dc 0 ac 0" in core


@pytest.mark.parametrize("old, new, message", [
    ("xm3p sp g3p fp vdd", "xm3p fp g3p sp vdd", "expected sp g3p fp vdd"),
    ("xgm2 outp outn s2p s2n fn fp", "xgm2 outp outn s2p s2n fp fn", "fp to fn"),
    ("xmdc cmc cmc vss vss", "xspare a b c d e f vdd vss ibn ibp cfia_gm_pair\nxmdc cmc cmc vss vss", "also used by 'xspare"),
])
def test_schematic_slips_fail(old, new, message):
    text = (CASES / "schematic.spice").read_text().replace(old, new)
    with pytest.raises(BenchError, match=message):
        break_local_loops(text)


# the deck's names reach the probes

@pytest.mark.parametrize("case", ["extracted.spice", "schematic.spice"])
def test_alter_reaches_the_probes(tmp_path, case):
    (tmp_path / "cells.spice").write_text(break_local_loops((CASES / case).read_text()))
    deck = f"""* probes reached through the amplifier's hierarchy
.include {CASES / "stub_models.spice"}
.include cells.spice
.subckt amp vdd vss
xcore inp inn outp outn fp fn vdd vss ibn ibp ibn ibp cfia_core
rinp inp vss 1k
rinn inn vss 1k
routp outp vss 1k
routn outn vss 1k
rfp fp vss 1k
rfn fn vss 1k
ribn ibn vss 1k
ribp ibp vdd 1k
.ends amp
vdd vdd 0 dc 3.3
xamp vdd 0 amp
.control
alter @v.xamp.xcore.vloop_in[acmag] = 1
ac lin 1 1k 1k
let step_in = real(v(xamp.xcore.xgm1_g3p_gate) - v(xamp.xcore.xgm1_g3p))
echo "stepped $&step_in"
alter @v.xamp.xcore.vloop_in[acmag] = 0
alter @i.xamp.xcore.iloop_fb[acmag] = 1
ac lin 1 1k 1k
let driven_fb = real(-i(v.xamp.xcore.vloop_fb))
echo "driven $&driven_fb"
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-n", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^stepped (\S+)\n(?:.*\n)*?driven (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    step, driven = map(float, found.groups())
    assert step == pytest.approx(1.0)
    # part of the injected amp goes back through the driver's side
    assert -1.0 < driven < 0.0
