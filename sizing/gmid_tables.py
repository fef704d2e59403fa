#!/usr/bin/env python3
"""gm/ID tables of the sg13_lv MOS."""

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
WORK = OUT / "decks"

LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 5.0
VGS_STEP = 0.01
VGS_MAX = 1.2

# Name, device, |VDS|, |VSB|
TABLE_SETS = [
    ("nmos_vds0.5_vsb0", "sg13_lv_nmos", 0.5, 0.0),
    ("nmos_vds0.35_vsb0", "sg13_lv_nmos", 0.35, 0.0),
    ("nmos_vds0.5_vsb0.3", "sg13_lv_nmos", 0.5, 0.3),
    ("pmos_vds0.5_vsb0", "sg13_lv_pmos", 0.5, 0.0),
    ("pmos_vds0.3_vsb0", "sg13_lv_pmos", 0.3, 0.0),
]

QUANTITIES = ["ids", "gm", "gds", "cgg", "vth", "vdss"]


def fail(message):
    print(f"gmid_tables: error: {message}", file=sys.stderr)
    sys.exit(1)


def write_deck(path, device, vds, vsb):
    # PMOS nodes are mirrored, so every sweep runs from 0 to a positive VGS
    sign = -1.0 if device.endswith("pmos") else 1.0
    lines = [f"* gm/ID sweep of {device}", ".lib cornerMOSlv.lib mos_tt", ".temp 25"]
    lines.append("vg g 0 0")
    lines.append(f"vb b 0 {-sign * vsb}")
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {sign * vds}")
        lines.append(f"xm{index} d{index} g 0 b {device} w={WIDTH_UM}u l={length}u")
        for quantity in QUANTITIES:
            saves.append(f"@n.xm{index}.n{device}[{quantity}]")
    stop = sign * VGS_MAX
    step = sign * VGS_STEP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def read_sweep(path):
    rows = path.read_text().split("\n")
    header = rows[0].split()
    data = [list(map(float, row.split())) for row in rows[1:] if row.strip()]
    return header, data


def build_table(name, device, vds, vsb):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / "sweep.sp"
    write_deck(deck, device, vds, vsb)

    # Run ngspice beside its .spiceinit
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    failed = any(line.lstrip().lower().startswith("error") for line in log.splitlines())
    if result.returncode != 0 or failed:
        fail(f"ngspice failed on {name}, see {folder / 'sweep.log'}")
    sweep = folder / "sweep.txt"
    if not sweep.exists():
        fail(f"ngspice wrote no data for {name}")
    header, data = read_sweep(sweep)

    # Collect columns by length
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        columns = {q: header.index(f"@n.xm{index}.n{device}[{q}]") for q in QUANTITIES}
        for record in data:
            vgs = abs(record[0])
            ids = abs(record[columns["ids"]])
            gm = abs(record[columns["gm"]])
            gds = abs(record[columns["gds"]])
            cgg = abs(record[columns["cgg"]])
            if ids < 1e-12 or gds <= 0 or cgg <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(vgs, 4),
                "id_a": ids,
                "gm_id": gm / ids,
                "id_w_ua_um": ids * 1e6 / WIDTH_UM,
                "gm_gds": gm / gds,
                "ft_hz": gm / (2 * math.pi * cgg),
                "cgg_w_ff_um": cgg * 1e15 / WIDTH_UM,
                "vth": abs(record[columns["vth"]]),
                "vdsat": abs(record[columns["vdss"]]),
            })
    if not rows:
        fail(f"table {name} came out empty")
    for length in LENGTHS_UM:
        if not any(row["l_um"] == length for row in rows):
            fail(f"table {name} has no rows at L = {length} um")

    # Write the table
    target = OUT / f"{name}.csv"
    with target.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)
    print(f"  wrote {target.relative_to(ROOT)} ({len(rows)} rows)")


def main():
    global SPICEINIT
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    SPICEINIT = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not SPICEINIT.exists():
        fail(f"no .spiceinit at {SPICEINIT}")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the path")
    OUT.mkdir(parents=True, exist_ok=True)

    print(f"gmid_tables: {len(TABLE_SETS)} sets, L = {LENGTHS_UM} um, tt, 25 C")
    for name, device, vds, vsb in TABLE_SETS:
        print(f"sweeping {device} at |VDS| = {vds} V, |VSB| = {vsb} V")
        build_table(name, device, vds, vsb)
    print("gmid_tables: done")


if __name__ == "__main__":
    main()
