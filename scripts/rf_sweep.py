#!/usr/bin/env python3
"""Schematic RF sweep of the LNA core over device sizes and board values."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
COMBINED = PDK_ROOT / PDK / "libs.tech" / "combined"
TEMPLATE = ROOT / "bench" / "sweep" / "point.sp"
BOARD = ROOT / "bench" / "board.inc"

BAND_GHZ = (0.7, 1.05, 1.4)
K_BOLTZMANN = 1.380649e-23
T0 = 290.0

CORNERS = {
    "tt": dict(fet="tt", res="nom", cap="nom", vdd=1.80, temp=27),
    "ss_hot": dict(fet="ss", res="high", cap="high", vdd=1.71, temp=85),
    "ss_cold": dict(fet="ss", res="high", cap="high", vdd=1.71, temp=-20),
    "ff_cold": dict(fet="ff", res="low", cap="low", vdd=1.89, temp=-20),
}
NF_LIMIT = {"tt": 3.5}
NF_LIMIT_CORNERS = 4.0
S11_LIMIT = -7.0
S21_LIMIT = 10.0
SIGMA_TARGET = 1.5

# nfet_01v8 threshold mismatch (V*um) from the kit's models_global.spice
AVT_NFET = 3.356e-3

# base design point; sizes in um, capacitors in pF, board values in nH
BASE = dict(
    w1=50.0, l1=0.15, w2=40.0, n2=8, l2=0.15, wrc=4.0, lrc=0.15,
    cl=1.0, cin=10.0, csh=0.0, cout=0.9, rb_l=50.0,
    lg=24.0, ls=2.2, ld=26.0,
)

# coarse grid at tt, then the refined grid around the best region at tt and ss_hot
COARSE = dict(w1=[20, 30, 50, 70], l1=[0.15, 0.2, 0.3], ls=[1.5, 2.5], lg=[18, 26],
              cl=[0.0, 1.0], w2=[80.0], cin=[10.0], csh=[0.0, 0.3], ld=[24.0], cout=[1.5])
REFINE = dict(w1=[45, 50, 55], l1=[0.15], ls=[2.0, 2.2], lg=[24, 26], cl=[0.7, 1.0],
              w2=[30.0, 40.0], cin=[10.0], csh=[0.0], ld=[22.0, 26.0], cout=[0.9, 1.1])

# estimated wire loads (F)
WIRE = dict(g=30e-15, x=20e-15, ld=40e-15, ls=30e-15)


def model_header(corner, mismatch=False):
    c = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH={} MC_PR_SWITCH=0".format(1 if mismatch else 0),
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    files = [
        "parameters_fet_{}.spice".format(c["fet"]),
        "parameters_res_{}.spice".format(c["res"]),
        "parameters_cap_{}.spice".format(c["cap"]),
        "models_global.spice",
        "models_fet.spice",
        "models_resistors.spice",
        "models_capacitors.spice",
    ]
    lines += [".include {}".format(COMBINED / "continuous" / name) for name in files]
    return "\n".join(lines)


def geometry_factor(w, l):
    """Multiplier the kit applies to the nfet_01v8 threshold mismatch."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def replica_sigma(gm_id, w, l):
    """Relative sigma of I(M1)/(16 I(MR)) in percent."""
    return 100 * gm_id * AVT_NFET * geometry_factor(w, l) / math.sqrt(w * l) * math.sqrt(17 / 16)


def nfet(name, d, g, s, w, l):
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 4)
    return ("{} {} {} {} VSS sky130_fd_pr__nfet_01v8 L={:g} W={:g} nf=1 ad={:g} as={:g} "
            "pd={:g} ps={:g} nrd={:g} nrs={:g} sa=0 sb=0 sd=0 mult=1 m=1").format(
        name, d, g, s, l, w, ad, ad, pd, pd, round(0.29 / w, 5), round(0.29 / w, 5))


def mim_side(c_pf):
    """Side of a square cap_mim_m3_1 for c_pf at nominal (2 fF/um^2, 0.15 um bias)."""
    return round(math.sqrt(c_pf * 1e-12 / 2e-15) - 0.15, 2)


def mim(name, a, b, c_pf):
    side = mim_side(c_pf)
    return "{} {} {} sky130_fd_pr__cap_mim_m3_1 W={:g} L={:g} MF=1 m=1".format(name, a, b, side, side)


def core_cell(p):
    """lna_core at point p, same devices and nets as xschem/lna_core.sch."""
    w1, l1 = p["w1"], p["l1"]
    lines = [".subckt lna_core G NB LS LD VCAS REP VSS"]
    lines += [nfet("XM1[{}]".format(i), "X", "G", "LS", w1, l1) for i in range(16)]
    w2 = p["w2"] / p["n2"]
    lines += [nfet("XM2[{}]".format(i), "LD", "VCAS", "X", w2, p["l2"]) for i in range(p["n2"])]
    lines += [nfet("XMB[{}]".format(i), "NB", "NB", "LS", w1 / 2, l1) for i in range(2)]
    lines.append(nfet("XMR", "XR", "NB", "LS", w1, l1))
    lines.append(nfet("XMRC", "REP", "VCAS", "XR", p["wrc"], p["lrc"]))
    lines += [nfet("XMD[{}]".format(i), "VSS", "VSS", "VSS", w1, l1) for i in range(4)]
    if p["cl"] > 0:
        lines.append(mim("XCL", "X", "VSS", p["cl"]))
    lines += [
        "Cwire_g G VSS {:g}".format(WIRE["g"]),
        "Cwire_x X VSS {:g}".format(WIRE["x"]),
        "Cwire_ld LD VSS {:g}".format(WIRE["ld"]),
        "Cwire_ls LS VSS {:g}".format(WIRE["ls"]),
        ".ends lna_core",
    ]
    return "\n".join(lines)


def io_cell(p):
    """rf_io at point p, same devices and nets as xschem/rf_io.sch."""
    lines = [".subckt rf_io RFIN G NB LD RFOUT VCAS VMID VSS"]
    lines.append(mim("XCIN", "RFIN", "G", p["cin"]))
    if p["csh"] > 0:
        lines.append(mim("XCSH", "RFIN", "VSS", p["csh"]))
    lines.append("XRB NB G VSS sky130_fd_pr__res_high_po W=0.35 L={:g} mult=1 m=1".format(p["rb_l"]))
    lines.append(mim("XCOUT", "LD", "RFOUT", p["cout"]))
    lines.append(mim("XCNB", "NB", "VSS", 2.0))
    lines.append(mim("XCVCAS", "VCAS", "VSS", 4.0))
    lines.append(mim("XCVMID", "VMID", "VSS", 3.0))
    lines.append(".ends rf_io")
    return "\n".join(lines)


def xschem_cells():
    text = []
    for cell in ("lna_core", "rf_io"):
        path = ROOT / "build" / "xschem" / "{}.spice".format(cell)
        if not path.exists():
            sys.exit("missing {}; run make netlists first".format(path))
        text.append(".include {}".format(path))
    return "\n".join(text)


def fill_template(template, corner, fields, folder, deck_name, mismatch=False):
    """Write a deck from a template, with the corner's models, board, supply and temperature."""
    c = CORNERS[corner]
    fields = dict(fields, MODELS=model_header(corner, mismatch=mismatch), BOARD=str(BOARD),
                  TEMP="{:g}".format(c["temp"]), VDD="{:g}".format(c["vdd"]),
                  VMID="{:g}".format(c["vdd"] / 2))
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace("@{}@".format(key), value)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / deck_name
    deck.write_text(text)
    return deck


def write_deck(folder, name, p, corner, cells):
    params = ".param lg_nh={:g} ls_nh={:g} ld_nh={:g}".format(p["lg"], p["ls"], p["ld"])
    return fill_template(TEMPLATE, corner, {"NAME": name, "PARAMS": params, "CELLS": cells},
                         folder, "point.sp")


def read_columns(path):
    data = np.loadtxt(path, ndmin=2)
    return data


def sparams(path):
    """Frequency and S11, S21, S12, S22 from wrdata of the four complex vectors."""
    d = read_columns(path)
    f = d[:, 0]
    s = [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(4)]
    return f, s


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def db(x):
    return 20 * np.log10(np.abs(x))


def at(f, values, f_ghz):
    return float(np.interp(f_ghz * 1e9, f, values))


def evaluate(folder):
    """Figures of one finished run, or None where any output is missing."""
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    op = dict(re.findall(r"^OP (\w+) = (\S+)", log, re.M))
    needed = ("band.txt", "wide.txt", "noise.txt")
    if not op or any(not (folder / n).exists() for n in needed):
        return None
    op = {k: float(v) for k, v in op.items()}
    f, (s11, s21, s12, s22) = sparams(folder / "band.txt")
    fw, sw = sparams(folder / "wide.txt")
    k, delta = rollett(*sw)
    noise = read_columns(folder / "noise.txt")
    fn, vn = noise[:, 0], noise[:, 1]
    nf = 10 * np.log10(vn ** 2 / (4 * K_BOLTZMANN * T0 * 100))
    out = dict(op)
    out["s11_max"] = float(db(s11).max())
    out["s21_min"] = float(db(s21).min())
    out["nf_max"] = float(nf.max())
    for g in BAND_GHZ:
        tag = "{:g}".format(g).replace(".", "p")
        out["s11_" + tag] = at(f, db(s11), g)
        out["s21_" + tag] = at(f, db(s21), g)
        out["nf_" + tag] = at(fn, nf, g)
    out["k_min"] = float(k.min())
    out["delta_max"] = float(delta.max())
    out["f_kmin"] = float(fw[np.argmin(k)])
    return out


def run_point(job):
    folder, deck = job
    with open(folder / "ngspice.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=600)
    return proc.returncode


def point_name(p):
    return "_".join("{}{:g}".format(k, p[k]) for k in sorted(p))


def run_points(points, corners, out, cells_from_xschem=False, jobs=2):
    todo = []
    for p, corner in itertools.product(points, corners):
        name = point_name(p)
        folder = out / corner / name
        cells = xschem_cells() if cells_from_xschem else core_cell(p) + "\n\n" + io_cell(p)
        deck = write_deck(folder, name, p, corner, cells)
        todo.append((folder, deck))
    before = os.times()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(run_point, todo))
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    results = []
    for p, corner in itertools.product(points, corners):
        folder = out / corner / point_name(p)
        results.append((p, corner, evaluate(folder)))
    return results, cpu


def grid(spec):
    keys = list(spec)
    points = []
    for values in itertools.product(*(spec[k] for k in keys)):
        p = dict(BASE)
        p.update({k: float(v) for k, v in zip(keys, values)})
        points.append(p)
    return points


def margin(corner, r):
    """Smallest margin to the three RF rows in dB (S21 margin weighted down)."""
    nf_limit = NF_LIMIT.get(corner, NF_LIMIT_CORNERS)
    return min(S11_LIMIT - r["s11_max"], (r["s21_min"] - S21_LIMIT) / 1.5, nf_limit - r["nf_max"])


def sizes(p):
    return "{:g}/{:g}".format(p["w1"], p["l1"]), "{:g}".format(p["w2"])


def row(p, corner, r):
    sigma = replica_sigma(r["gmid_mr"], p["w1"], p["l1"])
    unit, w2 = sizes(p)
    return ("| {} | {} | {} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {} | "
            "{:.1f} / {:.1f} / {:.1f} | {:.1f} / {:.1f} / {:.1f} | {:.2f} / {:.2f} / {:.2f} | "
            "{:.2f} | {:.1f} | {:.2f} |").format(
        unit, w2, "{:g}".format(p["cl"]), p["cin"], p["csh"], p["cout"], p["lg"], p["ls"], p["ld"],
        p["wrc"], p["n2"], corner,
        r["s11_0p7"], r["s11_1p05"], r["s11_1p4"], r["s21_0p7"], r["s21_1p05"], r["s21_1p4"],
        r["nf_0p7"], r["nf_1p05"], r["nf_1p4"], r["k_min"], r["gmid_mr"], sigma)


HEADER = ("| M1 unit W/L (um) | M2 W (um) | CL (pF) | Cin (pF) | Csh (pF) | Cout (pF) | Lg (nH) | "
          "Ls (nH) | choke (nH) | MRC W (um) | M2 parts | corner | S11 dB at 0.7/1.05/1.4 GHz | "
          "S21 dB | NF dB | K min | gm/ID MR | sigma % |\n" + "|---" * 18 + "|")


def best_rows(results, corners):
    """Best figure of every row over all points, with the point that gave it."""
    lines = []
    for corner in corners:
        runs = [(p, r) for p, c, r in results if c == corner and r is not None]
        if not runs:
            continue
        nf_limit = NF_LIMIT.get(corner, NF_LIMIT_CORNERS)
        for label, key, better, limit in (("S11 max", "s11_max", min, S11_LIMIT),
                                          ("S21 min", "s21_min", max, S21_LIMIT),
                                          ("NF max", "nf_max", min, nf_limit)):
            p, r = better(runs, key=lambda pr: pr[1][key])
            lines.append("| {} | {} | {:.2f} dB | {:g} dB | {} |".format(
                corner, label, r[key], limit, point_name(p)))
        p, r = min(runs, key=lambda pr: replica_sigma(pr[1]["gmid_mr"], pr[0]["w1"], pr[0]["l1"]))
        lines.append("| {} | replica sigma | {:.2f} % | {:g} % | {} |".format(
            corner, replica_sigma(r["gmid_mr"], p["w1"], p["l1"]), SIGMA_TARGET, point_name(p)))
    return lines


def write_table(out, coarse, refine, chosen, check, cpu):
    lines = ["# RF sweep", "",
             "Schematic sweep of the LNA core by `scripts/rf_sweep.py` (make sweep). The core is "
             "trimmed to 4.0 mA by the bench current into NB and VCAS puts X at 0.5 V. S11 is "
             "referred to 100 ohm, S21 runs from 100 ohm into 50 ohm, NF is from .noise with "
             "the source resistor at 290 K. Sigma is the replica formula with the kit's "
             "geometry factor at the run's gm/ID. CPU time {:.0f} s.".format(cpu), "",
             "## Coarse grid at tt, best 12 by margin", "", HEADER]
    ranked = sorted(((margin(c, r), p, c, r) for p, c, r in coarse if r), key=lambda t: -t[0])
    lines += [row(p, c, r) for _, p, c, r in ranked[:12]]
    lines += ["", "## Refined grid, best 12 by the worse of tt and ss_hot", "", HEADER]
    for _, p, pair in refine[:12]:
        lines += [row(p, c, r) for c, r in pair.items()]
    lines += ["", "## Chosen point at every corner", "", HEADER]
    lines += [row(chosen, c, r) for _, c, r in check if r]
    lines += ["", "| corner | delta max | K min at (GHz) | X (V) | MR drain - X (mV) | VCAS (V) |",
              "|---|---|---|---|---|---|"]
    lines += ["| {} | {:.3f} | {:.2f} at {:.2f} | {:.3f} | {:.1f} | {:.3f} |".format(
        c, r["delta_max"], r["k_min"], r["f_kmin"] / 1e9, r["vx"], 1000 * r["dx"], r["vcas"])
        for _, c, r in check if r]
    lines += ["", "## Best figure of each row over all points", "",
              "| corner | row | best | limit or target | point |", "|---|---|---|---|---|"]
    lines += best_rows(coarse + [(p, c, r) for _, p, pair in refine for c, r in pair.items()],
                       ["tt", "ss_hot"])
    (out / "table.md").write_text("\n".join(lines) + "\n")


def sweep(out, jobs):
    coarse, cpu_coarse = run_points(grid(COARSE), ["tt"], out / "coarse", jobs=jobs)
    refine_points = grid(REFINE)
    refine_runs, cpu_refine = run_points(refine_points, ["tt", "ss_hot"], out / "refine", jobs=jobs)
    joint = []
    for p in refine_points:
        pair = {c: r for q, c, r in refine_runs if q is p}
        if all(r is not None for r in pair.values()):
            joint.append((min(margin(c, r) for c, r in pair.items()), p, pair))
    joint.sort(key=lambda t: -t[0])
    if not joint:
        sys.exit("no refined point finished")
    chosen = joint[0][1]
    check, cpu_check = run_points([chosen], list(CORNERS), out / "chosen", jobs=jobs)
    cpu = cpu_coarse + cpu_refine + cpu_check
    write_table(out, coarse, joint, chosen, check, cpu)
    print("chosen", point_name(chosen), "margin {:.2f} dB".format(joint[0][0]))
    for _, corner, r in check:
        print(corner, "FAILED" if r is None else
              "s11 {s11_max:.2f} s21 {s21_min:.2f} nf {nf_max:.2f} k {k_min:.2f} delta {delta_max:.3f}".format(**r))
    print("cpu {:.0f} s, {} runs".format(cpu, len(coarse) + len(refine_runs) + len(check)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--point", nargs="*", default=None,
                        help="one point as key=value pairs over the base point")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--xschem", action="store_true",
                        help="use the netlisted cells in build/xschem instead of the sweep's own")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    corners = args.corners.split(",")

    if args.point is None:
        sweep(out, args.jobs)
        return

    p = dict(BASE)
    for item in args.point:
        key, value = item.split("=")
        p[key] = int(value) if key == "n2" else float(value)
    results, cpu = run_points([p], corners, out, args.xschem, args.jobs)
    for _, corner, r in results:
        print(corner, "FAILED" if r is None else
              " ".join("{}={:.4g}".format(k, v) for k, v in sorted(r.items())))
    print("cpu {:.1f} s".format(cpu))


if __name__ == "__main__":
    main()
