"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at the corners of the locked file.

Each table sweeps |Vgs| at |Vds| = 1 V, source and bulk tied, W = 10 um, for several lengths,
and gives gm/ID, ID/W and gm/gds. Written to build/gmid/DEVICE_CORNER.csv.
"""

import argparse
import csv
from pathlib import Path

from cfia.kit import ROOT, corners, model_lines, run_ngspice

LENGTHS_UM = [0.45, 0.6, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 1.0
STEP = 0.01


def deck(device: str, corner: dict, length_um: float) -> str:
    sign = -1 if device == "pmos" else 1
    top = min(corner["vdd"], 2.5)
    probe = "@n.xm1.nsg13_hv_" + device
    vectors = " ".join(f"{probe}[{name}]" for name in ("ids", "gm", "gds"))
    return "\n".join(
        [f"* gm/ID sweep of sg13_hv_{device} at {corner['name']}, L = {length_um} um"]
        + model_lines(corner)
        + [
            f"vd d 0 {sign * VDS}",
            "vg g 0 0",
            f"xm1 d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length_um}u",
            ".control",
            f"save {vectors}",
            f"dc vg 0 {sign * top} {sign * STEP}",
            f"wrdata sweep.txt {vectors}",
            ".endc",
            ".end",
            "",
        ]
    )


def sweep(device: str, corner: dict, length_um: float, folder: Path) -> list[dict]:
    run_ngspice(folder, deck(device, corner, length_um))
    rows = []
    for line in (folder / "sweep.txt").read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        # wrdata repeats the sweep value before every vector
        vgs, ids, gm, gds = (abs(float(fields[i])) for i in (0, 1, 3, 5))
        if ids < 1e-12:
            continue
        rows.append(
            {
                "l_um": length_um,
                "vgs": round(vgs, 4),
                "id_a": ids,
                "gm_id": gm / ids,
                "id_w": ids / WIDTH_UM,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
            }
        )
    if len(rows) < 10:
        raise RuntimeError(f"sweep of {device} at {corner['name']}, L = {length_um} um gave no data")
    return rows


def lookup(device: str, corner: str, length_um: float, gm_id: float, folder: Path | None = None) -> dict:
    """Interpolate one table at a gm/ID on the strong-inversion side of its peak."""
    path = (folder or ROOT / "build" / "gmid") / f"{device}_{corner}.csv"
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length_um]
    if not rows:
        raise ValueError(f"no length {length_um} um in {path}")
    rows = [{key: float(value) for key, value in row.items()} for row in rows]
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    for low, high in zip(rows[peak:], rows[peak + 1 :]):
        if low["gm_id"] >= gm_id >= high["gm_id"]:
            share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"gm/ID {gm_id} is outside the table of {path.name} at {length_um} um")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--at", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print one interpolated point of tables already made")
    args = parser.parse_args()

    if args.at:
        device, corner, length_um, gm_id = args.at
        point = lookup(device, corner, float(length_um), float(gm_id), args.out)
        print(", ".join(f"{key} = {value:.4g}" for key, value in point.items()))
        return

    for corner in corners():
        for device in ("nmos", "pmos"):
            rows = []
            for length_um in LENGTHS_UM:
                folder = args.out / "runs" / f"{device}_{corner['name']}_{length_um}"
                rows += sweep(device, corner, length_um, folder)
            path = args.out / f"{device}_{corner['name']}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"{path}: {len(rows)} points")


if __name__ == "__main__":
    main()
