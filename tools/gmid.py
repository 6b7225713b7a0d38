#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of sg13_lv devices from ngspice
# ---------------------------------------------------------------------------
"""Build gm/ID tables for sg13_lv_nmos and sg13_lv_pmos and look sizes up.

    tools/gmid.py build [--out build/gmid] [--corners tt ss ff]
    tools/gmid.py lookup nmos tt 0.5 15        (device, corner, L in um, gm/ID)
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

CORNERS = {"tt": ("mos_tt", 27.0, 1.2), "ss": ("mos_ss", -40.0, 1.08),
           "ff": ("mos_ff", 85.0, 1.32)}
LENGTHS_UM = [0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH_UM = 5.0
COLUMNS = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth"]


def deck(device, lib, temp, vdd, l_um):
    polarity = -1.0 if device == "pmos" else 1.0
    inst = "n.xm1.nsg13_lv_" + device
    vds = polarity * vdd / 2
    return f"""gmid sweep
.lib cornerMOSlv.lib {lib}
.temp {temp}
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={l_um}u ng=1 as={WIDTH_UM * 0.34e-6} ad={WIDTH_UM * 0.34e-6} ps={2 * WIDTH_UM + 0.68}u pd={2 * WIDTH_UM + 0.68}u
vd d 0 {vds}
vg g 0 0
.control
set num_threads=1
save @{inst}[gm] @{inst}[ids] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
dc vg 0 {polarity * vdd} {polarity * 0.005}
wrdata out.txt @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[vth]
.endc
.end
"""


def sweep(device, corner, l_um):
    lib, temp, vdd = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice"
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(open(os.path.join(pdk, ".spiceinit")).read())
        with open(os.path.join(work, "g.sp"), "w") as f:
            f.write(deck(device, lib, temp, vdd, l_um))
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "g.sp"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=300)
        path = os.path.join(work, "out.txt")
        if run.returncode != 0 or not os.path.exists(path):
            raise RuntimeError(f"ngspice failed for {device} {corner} L={l_um}:\n"
                               + run.stdout[-2000:] + run.stderr[-2000:])
        data = np.loadtxt(path)
    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, vth = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9))
    keep = ids > 1e-12
    vgs, ids, gm, gds, cgg, vth = (a[keep] for a in (vgs, ids, gm, gds, cgg, vth))
    rows = np.column_stack([
        np.full(vgs.size, l_um), vgs, np.full(vgs.size, vdd / 2), ids / WIDTH_UM,
        gm / ids, gm / np.maximum(gds, 1e-15), gm / (2 * np.pi * np.maximum(cgg, 1e-20)), vth])
    return rows


def build(out, corners):
    os.makedirs(out, exist_ok=True)
    for corner in corners:
        for device in ("nmos", "pmos"):
            table = np.vstack([sweep(device, corner, l) for l in LENGTHS_UM])
            path = os.path.join(out, f"{device}_{corner}.csv")
            np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS),
                       comments="", fmt="%.6g")
            print("wrote", path)


def load(out, device, corner):
    path = os.path.join(out, f"{device}_{corner}.csv")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} missing: run 'tools/gmid.py build' first")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(table, l_um, gm_id):
    """Interpolate one row of the table at length l_um and a given gm/ID."""
    lengths = np.unique(table["l_um"])
    if not lengths.min() <= l_um <= lengths.max():
        raise ValueError(f"L={l_um} um outside the table ({lengths.min()}..{lengths.max()})")

    def at_length(l):
        rows = table[table["l_um"] == l]
        rows = rows[np.argsort(rows["gm_id"])]
        if not rows["gm_id"].min() <= gm_id <= rows["gm_id"].max():
            raise ValueError(f"gm/ID={gm_id} outside the table at L={l}")
        return {k: float(np.interp(gm_id, rows["gm_id"], rows[k]))
                for k in ("vgs", "id_per_um", "gm_gds", "ft_hz", "vth")}

    below = lengths[lengths <= l_um].max()
    above = lengths[lengths >= l_um].min()
    low, high = at_length(below), at_length(above)
    if above == below:
        return low
    share = (l_um - below) / (above - below)
    return {k: low[k] + share * (high[k] - low[k]) for k in low}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build")
    b.add_argument("--out", default="build/gmid")
    b.add_argument("--corners", nargs="+", default=list(CORNERS))
    q = sub.add_parser("lookup")
    q.add_argument("device", choices=["nmos", "pmos"])
    q.add_argument("corner", choices=list(CORNERS))
    q.add_argument("l_um", type=float)
    q.add_argument("gm_id", type=float)
    q.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    if args.cmd == "build":
        build(args.out, args.corners)
        return 0
    row = lookup(load(args.out, args.device, args.corner), args.l_um, args.gm_id)
    print(" ".join(f"{k}={v:.4g}" for k, v in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
