"""gm/ID, fT and gds tables of sg13_lv MOS from ngspice DC sweeps at tt, 27 C."""

import argparse
import math
import os
import subprocess
import sys

from measure import MeasureError, column, read_table

LENGTHS_UM = (0.13, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = 0.6
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", *parts)
    if not os.path.exists(path):
        raise MeasureError(f"{path}: not found in the kit")
    return path


def deck(device, length_um, table):
    models = kit_path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    sign = 1 if device == "nmos" else -1
    instance = f"n.xm1.nsg13_lv_{device}"
    return f"""gm/ID sweep of sg13_lv_{device}, L = {length_um} um
.lib {models} mos_tt
.temp 27
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1
.control
set wr_singlescale
set wr_vecnames
save g @{instance}[ids] @{instance}[gm] @{instance}[gds] @{instance}[cgg]
dc vg 0 {sign * 1.2} {sign * 0.01}
let vgs = abs(v(g))
let id = abs(@{instance}[ids])
let gm = @{instance}[gm]
let gds = @{instance}[gds]
let cgg = @{instance}[cgg]
wrdata {table} vgs id gm gds cgg
.endc
.end
"""


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit_path('libs.tech', 'ngspice', 'osdi', name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def sweep(device, length_um, folder):
    stem = f"{device}_l{length_um:g}"
    raw = f"{stem}.raw.txt"
    with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
        handle.write(deck(device, length_um, raw))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "\nError" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed on {stem}: {result.stderr.strip()[-400:]}")
    table = read_table(os.path.join(folder, raw))
    vgs, ids, gm = column(table, "vgs"), column(table, "id"), column(table, "gm")
    gds, cgg = column(table, "gds"), column(table, "cgg")

    rows = []
    for v, i, g, o, c in zip(vgs, ids, gm, gds, cgg):
        if i < 1e-12 or c <= 0:
            continue
        rows.append((v, i / WIDTH_UM, g / i, g / (2 * math.pi * c), o / i, g / o))
    if not rows:
        raise MeasureError(f"{stem}: no point with drain current")
    with open(os.path.join(folder, f"{stem}.csv"), "w") as handle:
        handle.write("vgs_v,id_per_um_a,gm_over_id_per_v,ft_hz,gds_over_id_per_v,intrinsic_gain\n")
        for row in rows:
            handle.write(",".join(f"{x:.6g}" for x in row) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv MOS")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    try:
        with open(os.path.join(args.out, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                rows = sweep(device, length, args.out)
                at_16 = min(rows, key=lambda row: abs(row[2] - 16))
                print(f"sg13_lv_{device} L={length:g}u: gm/ID 16 at {at_16[1] * 1e6:.3f} uA/um, "
                      f"fT {at_16[3] / 1e9:.2f} GHz, gm/gds {at_16[5]:.0f}")
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
