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
SPINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"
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

# schematic targets that leave room for the layout
S11_TARGET = -8.0
S21_TARGET = 10.7
NF_TARGET = 3.5

# nfet_01v8 threshold mismatch (V*um) from the kit's models_global.spice
AVT_NFET = 3.356e-3

# base design point; sizes in um, capacitors in pF, board values in nH, drop in mV at 250 uA
BASE = dict(
    w1=50.0, l1=0.15, w2=42.4, n2=8, l2=0.15, wrc=20.0, lrc=0.15,
    cl=0.84, cin=12.8, csh=0.0, cout=0.9, rb_l=50.0, drop=30.0, cbyp=72.0, vx=0.45,
    lg=26.0, ls=3.2, ld=20.0,
)

# coarse grid at tt
COARSE = dict(w1=[40, 50, 60], l1=[0.15], drop=[5, 20, 35], cbyp=[0], ls=[1.0, 1.5, 2.0],
              lg=[18, 22, 26], cl=[0.6, 1.2], w2=[40.0], cin=[10.0], csh=[0.0], ld=[15, 20], cout=[0.9, 1.3])

# local search from the best grid points, at the four corners
SEARCH_STARTS = 3
SEARCH_ITERATIONS = 60
SEARCH_DROP = 30.0
SEARCH_BYPASS = 60.0
FIRST_CUT = dict(lg=24.0, ls=2.2, cl=1.0, cin=10.0, ld=26.0, cout=0.9, w2=40.0, w1=50.0)
SEARCH_FREE = ["lg", "ls", "cl", "cin", "ld", "cout", "w2", "w1", "cbyp"]
BOUNDS = dict(lg=(8, 40), ls=(0.5, 5), cl=(0.1, 4), cin=(1, 20), ld=(6, 40), cout=(0.4, 5),
              w2=(16, 80), w1=(30, 90), cbyp=(20, 120))

# M1's gate resistance a finger: 48.2 ohm/sq over a third of the finger, and the poly contact
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
FINGER_MAX = 5.0

# estimated wire loads (F)
WIRE = dict(g=30e-15, x=20e-15, ld=40e-15, ls=30e-15, s1=30e-15)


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


def replica_sigma(gm_id, w, l, drop_mv=0.0):
    """Relative sigma of I(M1)/(16 I(MR)) in percent, threshold mismatch divided by the degeneration."""
    bare = 100 * gm_id * AVT_NFET * geometry_factor(w, l) / math.sqrt(w * l) * math.sqrt(17 / 16)
    return bare / (1 + gm_id * drop_mv * 1e-3)


def share_outside(sigma_pct, limit_pct=5.0):
    """Share of dies outside the limit for a centred normal spread, in percent."""
    return 100 * math.erfc(limit_pct / sigma_pct / math.sqrt(2))


def nfet(name, d, g, s, w, l, nf=1):
    wf = w / nf
    ad = round(int((nf + 1) / 2) * wf * 0.29, 4)
    as_ = round(int((nf + 2) / 2) * wf * 0.29, 4)
    pd = round(2 * int((nf + 1) / 2) * (wf + 0.29), 4)
    ps = round(2 * int((nf + 2) / 2) * (wf + 0.29), 4)
    return ("{} {} {} {} VSS sky130_fd_pr__nfet_01v8 L={:g} W={:g} nf={} ad={:g} as={:g} "
            "pd={:g} ps={:g} nrd={:g} nrs={:g} sa=0 sb=0 sd=0 mult=1 m=1").format(
        name, d, g, s, l, w, nf, ad, as_, pd, ps, round(0.29 / wf, 5), round(0.29 / wf, 5))


def fingers(w):
    return int(math.ceil(w / FINGER_MAX - 1e-9))


def gate_resistance(w, l):
    """M1's 16 units in parallel, each finger contacted at one end."""
    nf = fingers(w)
    finger = POLY_SHEET * (w / nf) / l / 3 + POLY_CONTACT
    return finger / (16 * nf)


def unit_resistor_length(drop_mv):
    """res_generic_po W=2 for drop_mv at 250 uA (24.1 ohm/um and about 5 ohm of ends)."""
    return round((drop_mv * 4.0 - 5.0) / 24.1, 2)


def mim_side(c_pf):
    """Side of a square cap_mim_m3_1 for c_pf at nominal (2 fF/um^2, 0.15 um bias)."""
    return round(math.sqrt(c_pf * 1e-12 / 2e-15) - 0.15, 2)


def mim(name, a, b, c_pf):
    side = mim_side(c_pf)
    return "{} {} {} sky130_fd_pr__cap_mim_m3_1 W={:g} L={:g} MF=1 m=1".format(name, a, b, side, side)


def core_cell(p):
    """lna_core at point p, same devices and nets as xschem/lna_core.sch."""
    w1, l1 = p["w1"], p["l1"]
    nf = fingers(w1)
    lines = [".subckt lna_core G NB ND LS LD VCAS X XR VCR REP VSS"]
    lines += [nfet("XM1[{}]".format(i), "X", "G", "S1", w1, l1, nf) for i in range(16)]
    w2 = p["w2"] / p["n2"]
    lines += [nfet("XM2[{}]".format(i), "LD", "VCAS", "X", w2, p["l2"]) for i in range(int(p["n2"]))]
    lines += [nfet("XMB[{}]".format(i), "XB", "NB", "SB", w1 / 2, l1, max(1, nf // 2)) for i in range(2)]
    lines.append(nfet("XMBC", "ND", "VCAS", "XB", w2 / 2, p["l2"]))
    lines.append(nfet("XMR", "XR", "NB", "SR", w1, l1, nf))
    lines.append(nfet("XMRC", "REP", "VCR", "XR", p["wrc"], p["lrc"], fingers(p["wrc"])))
    lines += [nfet("XMD[{}]".format(i), "VSS", "VSS", "VSS", w1, l1, nf) for i in range(4)]
    length = unit_resistor_length(p["drop"])
    for i, node in enumerate(["S1"] * 16 + ["SB", "SR"]):
        lines.append("XRS{} {} LS sky130_fd_pr__res_generic_po W=2 L={:g}".format(i, node, length))
    if p["cbyp"] > 0:
        lines.append(mim("XCBYP", "S1", "LS", p["cbyp"]))
    if p["cl"] > 0:
        lines.append(mim("XCL", "X", "VSS", p["cl"]))
    lines += [
        "Cwire_g G VSS {:g}".format(WIRE["g"]),
        "Cwire_x X VSS {:g}".format(WIRE["x"]),
        "Cwire_ld LD VSS {:g}".format(WIRE["ld"]),
        "Cwire_ls LS VSS {:g}".format(WIRE["ls"]),
        "Cwire_s1 S1 VSS {:g}".format(WIRE["s1"]),
        ".ends lna_core",
    ]
    return "\n".join(lines)


def io_cell(p):
    """rf_io at point p, same devices and nets as xschem/rf_io.sch."""
    lines = [".subckt rf_io RFIN G NB LD RFOUT VCAS VMID BYPASS VSS"]
    lines.append(mim("XCIN", "RFIN", "G", p["cin"]))
    if p["csh"] > 0:
        lines.append(mim("XCSH", "RFIN", "VSS", p["csh"]))
    lines.append("XRB NB G VSS sky130_fd_pr__res_high_po W=0.35 L={:g} mult=1 m=1".format(p["rb_l"]))
    lines.append(mim("XCOUT", "LD", "RFOUT", p["cout"]))
    lines.append(mim("XCNB", "NB", "VSS", 2.0))
    lines.append(mim("XCVCAS", "VCAS", "VSS", 4.0))
    lines.append(mim("XCVMID", "VMID", "VSS", 3.0))
    lines.append(nfet("XMBYP", "G", "BYPASS", "NB", 1, 0.15))
    if p.get("rsn", 0) > 0:
        lines.append("XRSN LD SN VSS sky130_fd_pr__res_high_po W=5.73 L={:g} mult=1 m=1".format(
            round(p["rsn"] * 5.73 / 2000, 2)))
        lines.append(mim("XCSN", "SN", "VSS", 5.0))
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

    # Run with the kit's start-up file, as signoff does. Its ngbehavior=hsa bins a device with nf
    # fingers by the finger width; without it ngspice takes another bin for M1 and MR.
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    deck = folder / deck_name
    deck.write_text(text)
    return deck


def write_deck(folder, name, p, corner, cells):
    params = ".param lg_nh={:g} ls_nh={:g} ld_nh={:g} rgate={:.4g}".format(
        p["lg"], p["ls"], p["ld"], gate_resistance(p["w1"], p["l1"]))
    return fill_template(TEMPLATE, corner, {"NAME": name, "PARAMS": params, "CELLS": cells,
                                            "VX": "{:g}".format(p["vx"])}, folder, "point.sp")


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
    """Smallest margin to the sweep's targets in dB (S21 margin weighted down)."""
    return min(S11_TARGET - r["s11_max"], (r["s21_min"] - S21_TARGET) / 1.5, NF_TARGET - r["nf_max"])


def sizes(p):
    return "{:g}/{:g}".format(p["w1"], p["l1"]), "{:g}".format(p["w2"])


def row(p, corner, r):
    sigma = replica_sigma(r["gmid_mr"], p["w1"], p["l1"], p["drop"])
    unit, w2 = sizes(p)
    return ("| {} | {} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {:g} | {} | "
            "{:.1f} / {:.1f} / {:.1f} | {:.1f} / {:.1f} / {:.1f} | {:.2f} / {:.2f} / {:.2f} | "
            "{:.2f} | {:.1f} | {:.2f} | {:.2f} |").format(
        unit, w2, p["cl"], p["cin"], p["cout"], p["lg"], p["ls"], p["ld"], p["drop"], p["cbyp"], corner,
        r["s11_0p7"], r["s11_1p05"], r["s11_1p4"], r["s21_0p7"], r["s21_1p05"], r["s21_1p4"],
        r["nf_0p7"], r["nf_1p05"], r["nf_1p4"], r["k_min"], r["gmid_mr"], sigma, share_outside(sigma))


HEADER = ("| M1 unit W/L (um) | M2 W (um) | CL (pF) | Cin (pF) | Cout (pF) | Lg (nH) | Ls (nH) | "
          "choke (nH) | drop (mV) | bypass (pF) | corner | S11 dB at 0.7/1.05/1.4 GHz | S21 dB | NF dB | "
          "K min | gm/ID MR | sigma % | outside 5 % |\n" + "|---" * 18 + "|")


def write_table(out, coarse, searches, chosen, check, cpu):
    lines = ["# RF sweep", "",
             "Schematic sweep of the LNA core by `scripts/rf_sweep.py` (make sweep), with the bond "
             "pads in the fixture. The bench trims the core to 4.0 mA, puts X at 0.5 V and holds XR at X. "
             "S11 is referred to 100 ohm, S21 runs from 100 ohm into 50 ohm, NF is from .noise with "
             "the source resistor at 290 K. Sigma is the replica formula with the kit's geometry factor "
             "at the run's gm/ID, divided by the degeneration. CPU time of the grid and the check {:.0f} s.".format(cpu),
             "", "## Coarse grid at tt, best 12 by the sweep's targets", "", HEADER]
    ranked = sorted(((margin(c, r), p, c, r) for p, c, r in coarse if r), key=lambda t: -t[0])
    lines += [row(p, c, r) for _, p, c, r in ranked[:12]]
    for index, (worst, p, runs) in enumerate(searches):
        lines += ["", "## Local search {} from the grid, worst spec margin {:.2f} dB".format(index + 1, worst), "", HEADER]
        lines += [row(p, c, r) for c, r in runs.items()]
    lines += ["", "## Chosen point at every corner", "", HEADER]
    lines += [row(chosen, c, r) for _, c, r in check if r]
    lines += ["", "| corner | delta max | K min at (GHz) | X (V) | VCAS (V) | NB (V) |",
              "|---|---|---|---|---|---|"]
    lines += ["| {} | {:.3f} | {:.2f} at {:.2f} | {:.3f} | {:.3f} | {:.3f} |".format(
        c, r["delta_max"], r["k_min"], r["f_kmin"] / 1e9, r["vx"], r["vcas"], r["vnb"])
        for _, c, r in check if r]
    (out / "table.md").write_text("\n".join(lines) + "\n")


def spec_margin(corner, r):
    """Smallest margin to the specification's RF rows in dB, with K kept above 1.05."""
    nf_limit = NF_LIMIT.get(corner, NF_LIMIT_CORNERS)
    worst = min(S11_LIMIT - r["s11_max"], r["s21_min"] - S21_LIMIT, nf_limit - r["nf_max"])
    if r["k_min"] < 1.05:
        worst = min(worst, r["k_min"] - 5)
    return worst


class Search:
    """Nelder-Mead over the free sizes, maximising the worst spec margin over the corners."""

    def __init__(self, fixed, free, corners, out, jobs):
        self.fixed, self.free, self.corners = fixed, free, corners
        self.out, self.jobs, self.count, self.log = out, jobs, 0, []

    def point(self, x):
        p = dict(self.fixed)
        for name, value in zip(self.free, x):
            low, high = BOUNDS[name]
            p[name] = float(min(max(value, low), high))
        return p

    def score(self, x):
        p = self.point(x)
        self.count += 1
        runs, _ = run_points([p], self.corners, self.out / "e{:03d}".format(self.count), jobs=self.jobs)
        if any(r is None for _, _, r in runs):
            return -99.0
        worst = min(spec_margin(c, r) for _, c, r in runs)
        self.log.append((worst, p, {c: r for _, c, r in runs}))
        return worst

    def run(self, start, iterations):
        points = [np.array(start, float)]
        for i in range(len(start)):
            step = np.array(start, float)
            step[i] *= 1.25
            points.append(step)
        values = [self.score(x) for x in points]
        for _ in range(iterations):
            order = np.argsort(values)[::-1]
            points = [points[i] for i in order]
            values = [values[i] for i in order]
            centre = np.mean(points[:-1], axis=0)
            reflected = centre + (centre - points[-1])
            value = self.score(reflected)
            if value > values[0]:
                expanded = centre + 2 * (centre - points[-1])
                grown = self.score(expanded)
                points[-1], values[-1] = (expanded, grown) if grown > value else (reflected, value)
            elif value > values[-2]:
                points[-1], values[-1] = reflected, value
            else:
                contracted = centre + 0.5 * (points[-1] - centre)
                shrunk = self.score(contracted)
                if shrunk > values[-1]:
                    points[-1], values[-1] = contracted, shrunk
                else:
                    for i in range(1, len(points)):
                        points[i] = points[0] + 0.5 * (points[i] - points[0])
                        values[i] = self.score(points[i])
        return max(self.log, key=lambda t: t[0])


def sweep(out, jobs):
    coarse, cpu_coarse = run_points(grid(COARSE), ["tt"], out / "coarse", jobs=jobs)
    ranked = sorted((r for r in coarse if r[2]), key=lambda t: -spec_margin(t[1], t[2]))
    searches = []
    starts = [p for p, _, _ in ranked[:SEARCH_STARTS]] + [dict(BASE, **FIRST_CUT)]
    for index, p in enumerate(starts):
        search = Search(dict(p, drop=SEARCH_DROP, cbyp=SEARCH_BYPASS), SEARCH_FREE, list(CORNERS), out / "search{}".format(index), jobs)
        start = dict(p, cbyp=SEARCH_BYPASS)
        searches.append(search.run([start[k] for k in SEARCH_FREE], SEARCH_ITERATIONS))
    best, chosen, _ = max(searches, key=lambda t: t[0])
    check, cpu_check = run_points([chosen], list(CORNERS), out / "chosen", jobs=jobs)
    write_table(out, coarse, searches, chosen, check, cpu_coarse + cpu_check)
    print("chosen", point_name(chosen), "worst spec margin {:.2f} dB".format(best))
    for _, corner, r in check:
        print(corner, "FAILED" if r is None else
              "s11 {s11_max:.2f} s21 {s21_min:.2f} nf {nf_max:.2f} k {k_min:.2f} delta {delta_max:.3f}".format(**r))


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
