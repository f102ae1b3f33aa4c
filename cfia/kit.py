"""Paths and run folders for ngspice on the IHP SG13G2 kit."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cfia.limits.toml"

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise RuntimeError(f"no ngspice folder for ihp-sg13g2 under {pdk_root}")
    return kit


def corners() -> list[dict]:
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def model_lines(corner: dict) -> list[str]:
    """The .lib lines of one corner of the locked file."""
    models = kit_root() / "models"
    res = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}[corner.get("res", "typ")]
    cap = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}[corner.get("cap", "typ")]
    return [
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
    ]


def run_ngspice(folder: Path, deck: str, timeout: int = 600) -> str:
    """Run one batch deck in its own folder on one thread and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
