#!/usr/bin/env python3
"""Schematic RF sweep of the LNA core over device sizes and board values."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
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
NF_LIMIT_CORNERS = 4.0
SIGMA_TARGET = 1.5

# aims of the design point at every corner (NF at tt only, the specification's limit elsewhere)
S11_AIM = -9.0
S21_AIM = 11.5
NF_AIM = {"tt": 3.0}
K_AIM = 1.3
CL_STEP_AIM = 1.0

# the search weighs 0.1 of K as 1 dB of margin
K_PER_DB = 0.1

# nfet_01v8 threshold mismatch (V*um) from the kit's models_global.spice
AVT_NFET = 3.356e-3

# Rf is a res_high_po of fixed width with its length free, Cf is CF_UNITS equal MIM squares
RF_WIDTH = 1.41
CF_UNITS = 4

# res_high_po at tt and 30 C from the kit's model: 325 ohm/sq body on W - 0.001 by L + 0.247, and
# one 345.8 ohm*um head on W + 0.156
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8312


def high_po_ohms(length, width=RF_WIDTH):
    weff = width - 0.001
    return HIGH_PO_HEAD / (weff + 0.1558) + HIGH_PO_SHEET * (length + 0.247) / weff


def high_po_length(ohms, width=RF_WIDTH):
    weff = width - 0.001
    return round((ohms - HIGH_PO_HEAD / (weff + 0.1558)) * weff / HIGH_PO_SHEET - 0.247, 2)


# Design point: sizes in um, capacitors in pF, board values in nH, drop in mV at 250 uA, core
# current in mA, wire as the share of WIRE. X is held at 0.58 V, near where bias_ref puts it at tt in
# the sign-off benches.
BASE = dict(
    w1=50.0, l1=0.15, w2=74.4, n2=8, l2=0.15, wbc=3.9, wrc=20.0, lrc=0.15,
    cl=0.84, cin=21.9, csh=0.0, cout=0.95, rb_l=50.0, wbyp=10.0, drop=30.0, cbyp=72.0, vx=0.58, icore=4.0,
    rf_l=9.8, cf=5.32, lg=10.7, ls=0.99, ld=30.8, wire=1.0,
)

# CL trade and the bound
CL_TRADE = [0.46, 0.84, 1.6]
CL_TRADE_CORNERS = ["tt", "ss_hot"]
BOUND_BAND_GHZ = (0.7, 1.4)

# coarse grid around the design point, at tt and ss_hot, as factors on its values
COARSE_STEPS = dict(rf_l=(0.8, 1.0, 1.25), cf=(0.7, 1.3), lg=(0.9, 1.0, 1.12), ls=(0.8, 1.25), cl=(0.55, 1.4),
                    ld=(0.85, 1.15), cout=(0.88, 1.15))
COARSE = {name: [round(BASE[name] * f, 3) for f in steps] for name, steps in COARSE_STEPS.items()}
COARSE_CORNERS = ["tt", "ss_hot"]

# local search from the best grid points and the design point, at the four corners with and without CL
SEARCH_STARTS = 1
SEARCH_EVALUATIONS = 80
SEARCH_FREE = ["rf_l", "cf", "lg", "ls", "cl", "cin", "ld", "cout", "w2", "w1"]
BOUNDS = dict(rf_l=(high_po_length(1.5e3), high_po_length(8e3)), cf=(1, 10), lg=(5, 40), ls=(0.5, 5),
              cl=(0.1, 4), cin=(1, 40), ld=(6, 60), cout=(0.4, 5), w2=(16, 80), w1=(30, 90))
BEST_POINTS = 3

# M1's gate resistance a finger: 48.2 ohm/sq over a third of the finger, and the poly contact
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
FINGER_MAX = 5.0

# estimated wire loads (F)
WIRE = dict(g=30e-15, x=20e-15, ld=40e-15, ls=30e-15, s1=30e-15, fb=10e-15)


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


def mim(name, a, b, c_pf, units=1):
    side = mim_side(c_pf / units)
    return "{} {} {} sky130_fd_pr__cap_mim_m3_1 W={:g} L={:g} MF={} m={}".format(
        name, a, b, side, side, units, units)


def core_cell(p, name="lna_core", feedback=True):
    """lna_core at point p, same devices and nets as xschem/lna_core.sch; without Rf and Cf if not feedback."""
    w1, l1 = p["w1"], p["l1"]
    nf = fingers(w1)
    lines = [".subckt {} G NB ND LS LD VCAS X XR VCR REP VSS".format(name)]
    lines += [nfet("XM1[{}]".format(i), "X", "G", "S1", w1, l1, nf) for i in range(16)]
    w2 = p["w2"] / p["n2"]
    lines += [nfet("XM2[{}]".format(i), "LD", "VCAS", "X", w2, p["l2"]) for i in range(int(p["n2"]))]
    lines += [nfet("XMB[{}]".format(i), "XB", "NB", "SB", w1 / 2, l1, max(1, nf // 2)) for i in range(2)]
    lines.append(nfet("XMBC", "ND", "VCAS", "XB", p["wbc"], p["l2"]))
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

    # feedback from LD to G, Cf's bottom plates on LD as in the schematic
    if feedback:
        lines.append("XRF G FB VSS sky130_fd_pr__res_high_po W={:g} L={:g} mult=1 m=1".format(
            RF_WIDTH, p["rf_l"]))
        lines.append(mim("XCF", "FB", "LD", p["cf"], CF_UNITS))

    # wire loads
    if p["wire"] > 0:
        for net, farad in WIRE.items():
            if net != "fb" or feedback:
                lines.append("Cwire_{} {} VSS {:g}".format(net, net.upper(), p["wire"] * farad))
    lines.append(".ends {}".format(name))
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
    lines.append(mim("XCVCAS", "VCAS", "VSS", 1.0))
    lines.append(mim("XCVMID", "VMID", "VSS", 3.0))
    lines.append(nfet("XMBYP", "G", "BYPASS", "NB", p["wbyp"], 0.15, fingers(p["wbyp"])))
    if p.get("rsn", 0) > 0:
        lines.append("XRSN LD SN VSS sky130_fd_pr__res_high_po W=5.73 L={:g} mult=1 m=1".format(
            round(p["rsn"] * 5.73 / 2000, 2)))
        lines.append(mim("XCSN", "SN", "VSS", 5.0))
    lines.append(".ends rf_io")
    return "\n".join(lines)


FEEDBACK_DEVICES = ("XRF", "XCF")


def open_feedback(core):
    """The netlisted lna_core as lna_core_open, with Rf and Cf taken out."""
    lines = core.replace("\n+", " ").splitlines()
    kept = [line for line in lines if line.split()[:1] and line.split()[0] not in FEEDBACK_DEVICES]
    if len(lines) - len(kept) != len(FEEDBACK_DEVICES):
        sys.exit("lna_core netlist does not hold exactly one each of {}".format(", ".join(FEEDBACK_DEVICES)))
    text = "\n".join(kept)
    text, count = re.subn(r"^\.subckt lna_core ", ".subckt lna_core_open ", text, flags=re.M)
    if count != 1:
        sys.exit("no .subckt lna_core line in the lna_core netlist")
    return text


def xschem_cells():
    text = []
    for cell in ("lna_core", "rf_io"):
        path = ROOT / "build" / "xschem" / "{}.spice".format(cell)
        if not path.exists():
            sys.exit("missing {}; run make netlists first".format(path))
        text.append(".include {}".format(path))
    text.append(open_feedback((ROOT / "build" / "xschem" / "lna_core.spice").read_text()))
    return "\n".join(text)


# devices whose sizes the design point sets, and the largest difference in their W, L, nf and m
CHECKED_DEVICES = ("XRF", "XCF", "XCL", "XM2[0]", "XMBC", "XCIN", "XCOUT", "XCVCAS", "XMBYP")
SIZE_TOLERANCE = 0.02


def device_sizes(text):
    """Instance parameters of each subcircuit call in a netlist, by name."""
    sizes = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            sizes[words[0]] = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return sizes


def check_design_point(p=BASE):
    """Stop when BASE is not the point of the netlisted schematic and bench/board.inc."""
    netlisted, own = {}, {}
    for cell in ("lna_core", "rf_io"):
        path = ROOT / "build" / "xschem" / "{}.spice".format(cell)
        if not path.exists():
            sys.exit("missing {}; run make netlists first".format(path))
        netlisted.update(device_sizes(path.read_text()))
    own.update(device_sizes(core_cell(p)))
    own.update(device_sizes(io_cell(p)))
    faults = []
    for name in CHECKED_DEVICES:
        if name not in netlisted or name not in own:
            faults.append("{} missing".format(name))
            continue
        for key in ("W", "L", "nf", "m"):
            if key not in own[name]:
                continue
            theirs = netlisted[name].get(key)
            if theirs is None or abs(float(own[name][key]) - float(theirs)) > SIZE_TOLERANCE:
                faults.append("{} {}={} in the schematic, {} in BASE".format(name, key, theirs, own[name][key]))
    m2 = sum(1 for name in netlisted if name.startswith("XM2["))
    if m2 != p["n2"]:
        faults.append("{} parts of M2 in the schematic, {} in BASE".format(m2, p["n2"]))
    board = dict(re.findall(r"(\w+_nh)=(\S+)", BOARD.read_text()))
    for name, key in (("lg", "lg_nh"), ("ls", "ls_nh"), ("ld", "ld_nh")):
        if key not in board or abs(float(board[key]) - p[name]) > 1e-9:
            faults.append("{} {} in {}, {:g} in BASE".format(key, board.get(key), BOARD.name, p[name]))
    if faults:
        sys.exit("BASE is not the design point of the schematic:\n  " + "\n  ".join(faults))


def own_cells(p):
    return "\n\n".join([core_cell(p), core_cell(p, "lna_core_open", feedback=False), io_cell(p)])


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
                                            "VX": "{:g}".format(p["vx"]),
                                            "ICORE": "{:g}".format(p["icore"] * 1e-3)}, folder, "point.sp")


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


OUTPUTS = ("band.txt", "wide.txt", "noise.txt", "zin.txt")


def evaluate(folder):
    """Figures of one finished run, or None where any output is missing."""
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    op = dict(re.findall(r"^OP (\w+) = (\S+)", log, re.M))
    if not op or any(not (folder / n).exists() for n in OUTPUTS):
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

    # input impedance of the open-loop copies at the top of the band
    z = read_columns(folder / "zin.txt")
    top = int(np.argmin(np.abs(z[:, 0] - BAND_GHZ[-1] * 1e9)))
    out["zin_f"] = float(z[top, 0])
    out["zin_rfin"] = complex(z[top, 1], z[top, 2])
    out["zin_gate"] = complex(z[top, 4], z[top, 5])
    return out


def run_point(job):
    folder, deck = job

    # outputs of an earlier run in the same folder must not stand in for this one
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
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
        cells = xschem_cells() if cells_from_xschem else own_cells(p)
        deck = write_deck(folder, name, p, corner, cells)
        todo.append((folder, deck))
    before = os.times()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(run_point, todo))
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    results = []
    for (p, corner), (folder, _), code in zip(itertools.product(points, corners), todo, codes):
        results.append((p, corner, evaluate(folder) if code == 0 else None))
    return results, cpu


def grid(spec):
    keys = list(spec)
    points = []
    for values in itertools.product(*(spec[k] for k in keys)):
        p = dict(BASE)
        p.update({k: float(v) for k, v in zip(keys, values)})
        points.append(p)
    return points


def by_corner(results):
    return {corner: r for _, corner, r in results}


# bound on the input match

SOURCE_OHMS = 100.0


def check_load(r, c, f1, f2):
    values = (r, c, f1, f2)
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
        raise ValueError("R, C and the band edges must be finite numbers")
    if r <= 0 or c <= 0 or not 0 < f1 < f2:
        raise ValueError("need R > 0, C > 0 and 0 < f1 < f2")


def series_rc(z, f):
    """Series R and C of a capacitive impedance z at frequency f."""
    if not (math.isfinite(z.real) and math.isfinite(z.imag)) or z.real <= 0 or z.imag >= 0:
        raise ValueError("impedance {} is not a series R and C".format(z))
    return z.real, -1 / (2 * math.pi * f * z.imag)


def bode_fano_s11_db(r, c, f1, f2):
    """Least S11 that any lossless match holds over f1 to f2 into a series R-C load.

    For a series R-C load the Bode-Fano limit is
        integral from 0 to inf of ln(1 / |Gamma(w)|) / w^2 dw <= pi R C.
    The best use of it is |Gamma| constant from w1 to w2 and 1 elsewhere, so that
        ln(1 / |Gamma|) (1/w1 - 1/w2) <= pi R C,  |Gamma| >= exp(-pi R C w1 w2 / (w2 - w1)).
    """
    check_load(r, c, f1, f2)
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    return 20 * math.log10(math.exp(-math.pi * r * c * w1 * w2 / (w2 - w1)))


def one_resonator_s11_db(r, c, f1, f2, source=None):
    """Worst S11 over f1 to f2 with one series L that resonates C at sqrt(f1 f2).

    The reactance left at either edge is (w2 - w1) / (w1 w2 C). Without a source resistance the best
    one is taken, which is |Z| at the edges.
    """
    check_load(r, c, f1, f2)
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    x = (w2 - w1) / (w1 * w2 * c)
    if source is None:
        source = math.hypot(r, x)
    elif not (math.isfinite(source) and source > 0):
        raise ValueError("source resistance must be a positive number")
    return 10 * math.log10(((r - source) ** 2 + x ** 2) / ((r + source) ** 2 + x ** 2))


def bound_row(port, netlist, z, f):
    r, c = series_rc(z, f)
    f1, f2 = (g * 1e9 for g in BOUND_BAND_GHZ)
    q = 1 / (2 * math.pi * math.sqrt(f1 * f2) * r * c)
    x = (f2 - f1) / (2 * math.pi * f1 * f2 * c)
    return "| {} | {} | {:.1f} | {:.3f} | {:.2f} | {:.1f} | {:.1f} | {:.1f} | {:.0f} |".format(
        port, netlist, r, c * 1e12, q, bode_fano_s11_db(r, c, f1, f2),
        one_resonator_s11_db(r, c, f1, f2, SOURCE_OHMS), one_resonator_s11_db(r, c, f1, f2), math.hypot(r, x))


BOUND_HEADER = ("| Port | Netlist | R (ohm) | C (pF) | Q at {:.2f} GHz | Bode-Fano bound (dB) | "
                "one L from 100 ohm (dB) | one L from the best source (dB) | best source (ohm) |\n".format(
                    math.sqrt(BOUND_BAND_GHZ[0] * BOUND_BAND_GHZ[1])) + "|---" * 9 + "|")


# margins to the aims

def aim_margins(corner, r):
    """Margins to the aims at one corner in dB, K counted as K_PER_DB to the dB."""
    return dict(s11=S11_AIM - r["s11_max"], s21=r["s21_min"] - S21_AIM,
                nf=NF_AIM.get(corner, NF_LIMIT_CORNERS) - r["nf_max"], k=(r["k_min"] - K_AIM) / K_PER_DB)


def worst_margin(runs):
    """Worst margin over the corners of {corner: figures}, or None if any run failed."""
    if not runs or any(r is None for r in runs.values()):
        return None
    return min(min(aim_margins(c, r).values()) for c, r in runs.items())


# tables

def rf_kohm(p):
    return high_po_ohms(p["rf_l"]) / 1e3


def row(p, corner, r):
    sigma = replica_sigma(r["gmid_mr"], p["w1"], p["l1"], p["drop"])
    return ("| {:.4g}/{:g} | {:.4g} | {:.3g} | {:.3g} | {:.4g} | {:.2f} ({:.4g}) | {:.3g} | {:.3g} | {:.3g} | "
            "{:.3g} | {} | "
            "{:.1f} / {:.1f} / {:.1f} | {:.1f} / {:.1f} / {:.1f} | {:.2f} / {:.2f} / {:.2f} | "
            "{:.3f} | {:.1f} | {:.2f} | {:.2f} |").format(
        p["w1"], p["l1"], p["w2"], p["cl"], p["cin"], p["cout"], rf_kohm(p), p["rf_l"], p["cf"],
        p["lg"], p["ls"], p["ld"], corner,
        r["s11_0p7"], r["s11_1p05"], r["s11_1p4"], r["s21_0p7"], r["s21_1p05"], r["s21_1p4"],
        r["nf_0p7"], r["nf_1p05"], r["nf_1p4"], r["k_min"], r["gmid_mr"], sigma, share_outside(sigma))


HEADER = ("| M1 unit W/L (um) | M2 W (um) | CL (pF) | Cin (pF) | Cout (pF) | Rf kohm (L um) | Cf (pF) | "
          "Lg (nH) | Ls (nH) | choke (nH) | corner | S11 dB at 0.7/1.05/1.4 GHz | S21 dB | NF dB | "
          "K min | gm/ID MR | sigma % | outside 5 % |\n" + "|---" * 18 + "|")

POINT_HEADER = ("| Corner | Netlist | S11 max (dB) | S11 at 0.7 GHz (dB) | S21 min (dB) | S21 at 1.05 GHz (dB) | "
                "NF max (dB) | K min | Delta max | X (V) | VCAS (V) |\n" + "|---" * 11 + "|")


def point_row(corner, netlist, r):
    if r is None:
        return "| {} | {} | failed |".format(corner, netlist) + " |" * 9
    return ("| {} | {} | {:.2f} | {:.2f} | {:.2f} | {:.2f} | {:.2f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} |").format(
        corner, netlist, r["s11_max"], r["s11_0p7"], r["s21_min"], r["s21_1p05"], r["nf_max"], r["k_min"],
        r["delta_max"], r["vx"], r["vcas"])


BEST_HEADER = ("| Point | Rf kohm (L um) | Cf (pF) | Lg (nH) | Ls (nH) | choke (nH) | CL (pF) | Cin (pF) | "
               "Cout (pF) | M1 unit W (um) | M2 W (um) | Netlist | S11 max (dB) | S21 min (dB) | NF at tt (dB) | "
               "K min | worst margin (dB) | CL step at 0.7 GHz (dB) |\n" + "|---" * 18 + "|")


def cl_step(runs, no_cl):
    """Least rise of S11 at 0.7 GHz over the corners when CL is taken out, or None if a run failed."""
    if any(runs.get(c) is None or no_cl.get(c) is None for c in CORNERS):
        return None
    return min(no_cl[c]["s11_0p7"] - runs[c]["s11_0p7"] for c in CORNERS)


def design_score(runs, no_cl):
    """Worst margin to the aims and to the CL step, or None if a run failed."""
    worst, step = worst_margin(runs), cl_step(runs, no_cl)
    if worst is None or step is None:
        return None
    return min(worst, step - CL_STEP_AIM)


def best_row(label, p, netlist, runs, no_cl):
    worst, step = design_score(runs, no_cl), cl_step(runs, no_cl)
    sizes = ("| {} | {:.2f} ({:g}) | {:.3g} | {:.3g} | {:.3g} | {:.3g} | {:.3g} | {:.3g} | {:.4g} | {:.3g} | {:.3g} "
             "| {} |").format(
        label, rf_kohm(p), round(p["rf_l"], 2), p["cf"], p["lg"], p["ls"], p["ld"], p["cl"], p["cin"], p["cout"],
        p["w1"], p["w2"], netlist)
    if worst is None or step is None:
        return sizes + " failed |" + " |" * 5
    figures = runs.values()
    return sizes + " {:.2f} | {:.2f} | {:.2f} | {:.3f} | {:.2f} | {:.2f} |".format(
        max(r["s11_max"] for r in figures), min(r["s21_min"] for r in figures), runs["tt"]["nf_max"],
        min(r["k_min"] for r in figures), worst, step)


def rounded(p):
    return tuple(sorted((k, round(v, 3) if isinstance(v, float) else v) for k, v in p.items()))


class Search:
    """Nelder-Mead over the free sizes, maximising the worst margin to the aims and the CL step."""

    def __init__(self, fixed, free, corners, out, jobs):
        self.fixed, self.free, self.corners = fixed, free, corners
        self.out, self.jobs, self.count, self.failed, self.log = out, jobs, 0, 0, []

    def point(self, x):
        p = dict(self.fixed)
        for name, value in zip(self.free, x):
            low, high = BOUNDS[name]
            p[name] = round(float(min(max(value, low), high)), 4)
        return p

    def score(self, x):
        p = self.point(x)
        self.count += 1
        results, _ = run_points([p, dict(p, cl=0.0)], self.corners, self.out / "e{:03d}".format(self.count),
                                jobs=self.jobs)
        size = len(self.corners)
        runs, no_cl = by_corner(results[:size]), by_corner(results[size:])
        worst = design_score(runs, no_cl)
        if worst is None:
            self.failed += sum(1 for _, _, r in results if r is None)
            return -99.0
        self.log.append((worst, p, runs))
        return worst

    def run(self, start, evaluations):
        """Search from start for a count of evaluations; the last shrink may go over by len(free)."""
        points = [np.array(start, float)]
        for i in range(len(start)):
            step = np.array(start, float)
            step[i] *= 1.25
            points.append(step)
        values = [self.score(x) for x in points]
        while self.count < evaluations:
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
        return self.log


def sweep(out, jobs):
    check_design_point()
    started = time.monotonic()
    before = os.times()
    corners = list(CORNERS)
    runs = 0

    # design point, with and without the wire loads and on the netlisted cells
    bare = dict(BASE, wire=0.0)
    point, _ = run_points([BASE, bare], corners, out / "point", jobs=jobs)
    xschem, _ = run_points([BASE], corners, out / "point_xschem", cells_from_xschem=True, jobs=jobs)
    runs += len(point) + len(xschem)
    design = by_corner(point[:len(corners)])
    design_bare = by_corner(point[len(corners):])
    design_xschem = by_corner(xschem)

    # CL removed, and the CL trade
    no_cl, _ = run_points([dict(BASE, cl=0.0)], corners, out / "no_cl", jobs=jobs)
    trade, _ = run_points([dict(BASE, cl=c) for c in CL_TRADE], CL_TRADE_CORNERS, out / "cl_trade", jobs=jobs)
    runs += len(no_cl) + len(trade)
    no_cl = by_corner(no_cl)

    # coarse grid, then the local searches
    coarse, _ = run_points(grid(COARSE), COARSE_CORNERS, out / "coarse", jobs=jobs)
    runs += len(coarse)
    failed = sum(1 for _, _, r in coarse if r is None)
    grouped = {}
    for p, corner, r in coarse:
        grouped.setdefault(rounded(p), (p, {}))[1][corner] = r
    scored = [(worst_margin(rs), p, rs) for p, rs in grouped.values()]
    ranked = sorted((s for s in scored if s[0] is not None), key=lambda s: -s[0])
    starts = [("grid {}".format(i + 1), p) for i, (_, p, _) in enumerate(ranked[:SEARCH_STARTS])]
    starts.append(("design", dict(BASE)))
    entries = []
    for index, (origin, start) in enumerate(starts):
        search = Search(start, SEARCH_FREE, corners, out / "search{}".format(index), jobs)
        entries += [(worst, p, rs, origin) for worst, p, rs in search.run([start[k] for k in SEARCH_FREE],
                                                                          SEARCH_EVALUATIONS)]
        runs += search.count * 2 * len(corners)
        failed += search.failed

    # best distinct points of all searches
    best, seen = [], set()
    for worst, p, rs, origin in sorted(entries, key=lambda e: -e[0]):
        if rounded(p) not in seen:
            seen.add(rounded(p))
            best.append(("{}, search from {}".format(len(best) + 1, origin), p, rs))
        if len(best) == BEST_POINTS:
            break

    # the design point and the best points again, without the wire loads and without CL
    examined = [("design", BASE, design)] + best
    variants = [dict(wire=0.0), dict(cl=0.0), dict(wire=0.0, cl=0.0)]
    again, _ = run_points([dict(p, **v) for _, p, _ in examined for v in variants], corners, out / "checks",
                          jobs=jobs)
    runs += len(again)
    failed += sum(1 for _, _, r in again if r is None) + sum(
        1 for rs in [design, design_bare, design_xschem, no_cl] for r in rs.values() if r is None)
    failed += sum(1 for _, _, r in trade if r is None)
    size = len(corners)
    checks = []
    for i, (label, p, rs) in enumerate(examined):
        bare, cut, bare_cut = (by_corner(again[(3 * i + k) * size:(3 * i + k + 1) * size]) for k in range(3))
        checks.append(dict(label=label, p=p, wire=rs, bare=bare, no_cl=cut, bare_no_cl=bare_cut))

    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    wall = time.monotonic() - started
    write_tables(out, dict(design=design, design_bare=design_bare, design_xschem=design_xschem, no_cl=no_cl,
                           trade=trade, ranked=ranked, best=best, checks=checks, runs=runs,
                           failed=failed, cpu=cpu, wall=wall, jobs=jobs))


def tables(data):
    """The sweep's tables as markdown sections, by file name."""
    design, design_bare, design_xschem = data["design"], data["design_bare"], data["design_xschem"]
    sections = {}

    lines = [POINT_HEADER]
    for corner in CORNERS:
        lines += [point_row(corner, "sweep, wire loads", design[corner]),
                  point_row(corner, "sweep, no wire loads", design_bare[corner]),
                  point_row(corner, "xschem cells", design_xschem[corner])]
    lines += ["", HEADER] + [row(BASE, c, r) for c, r in design.items() if r]
    sections["point.md"] = ("Design point at every corner", lines)

    lines = ["| Corner | S11 at 0.7 GHz with CL (dB) | CL removed (dB) | Difference (dB) |", "|---|---|---|---|"]
    for corner in CORNERS:
        with_cl, without = design[corner], data["no_cl"][corner]
        if with_cl is None or without is None:
            lines.append("| {} | failed | | |".format(corner))
            continue
        lines.append("| {} | {:.2f} | {:.2f} | {:.2f} |".format(
            corner, with_cl["s11_0p7"], without["s11_0p7"], without["s11_0p7"] - with_cl["s11_0p7"]))
    lines += ["", "On the sweep's netlist with its wire loads."]
    sections["cl_removed.md"] = ("S11 at 0.7 GHz with and without CL", lines)

    lines = ["| CL (pF) | Corner | S11 max (dB) | S11 at 0.7 GHz (dB) | S21 min (dB) | NF max (dB) | K min |",
             "|---|---|---|---|---|---|---|"]
    for p, corner, r in data["trade"]:
        lines.append("| {:g} | {} | failed | | | | |".format(p["cl"], corner) if r is None else
                     "| {:g} | {} | {:.2f} | {:.2f} | {:.2f} | {:.2f} | {:.3f} |".format(
                         p["cl"], corner, r["s11_max"], r["s11_0p7"], r["s21_min"], r["nf_max"], r["k_min"]))
    lines += ["", "On the sweep's netlist with its wire loads, all else at the design point."]
    sections["cl_trade.md"] = ("CL trade", lines)

    lines = [("R and C are the series equivalent at {:g} GHz of the input impedance with Lg removed and Rf and Cf "
              "taken out. At the gate it is seen through the gate resistance with Cin shorted, at RFIN through the "
              "pad and Cin. The bound and the resonators are for {:g} to {:g} GHz.").format(
                  BOUND_BAND_GHZ[1], *BOUND_BAND_GHZ), "", BOUND_HEADER]
    for netlist, r in (("sweep, wire loads", design["tt"]), ("sweep, no wire loads", design_bare["tt"])):
        if r is None:
            lines.append("| | {} | failed |".format(netlist) + " |" * 7)
            continue
        lines.append(bound_row("gate", netlist, r["zin_gate"], r["zin_f"]))
        lines.append(bound_row("RFIN", netlist, r["zin_rfin"], r["zin_f"]))
    reached = ", ".join("{:.2f} dB on the {}".format(r["s11_max"], name) for name, r in
                        (("sweep's netlist with wire loads", design["tt"]), ("one without", design_bare["tt"])) if r)
    lines += ["", "With the feedback in place the design point's S11 at tt is {}.".format(reached)]
    sections["bound.md"] = ("Bound on the input match at tt", lines)

    lines = [("The search runs on the sweep's netlist with its wire loads. Its best points are run again without "
              "them, the netlist that matches the xschem cells. The CL step is the least rise of S11 at 0.7 GHz "
              "over the corners when CL is taken out, and the worst margin includes it."), "", BEST_HEADER]
    for check in data["checks"]:
        lines += [best_row(check["label"], check["p"], "sweep, wire loads", check["wire"], check["no_cl"]),
                  best_row(check["label"], check["p"], "sweep, no wire loads", check["bare"], check["bare_no_cl"])]
    for label, p, rs in data["best"]:
        lines += ["", "Search point {} at every corner, wire loads:".format(label), "", HEADER]
        lines += [row(p, c, r) for c, r in rs.items()]
    sections["search.md"] = ("Best points of the search", lines)

    lines = [HEADER]
    for _, p, rs in data["ranked"][:12]:
        lines += [row(p, c, r) for c, r in rs.items()]
    sections["coarse.md"] = ("Coarse grid at tt and ss_hot, best 12 by the worst margin", lines)
    return sections


def write_tables(out, data):
    sections = tables(data)
    text = ["# RF sweep", "",
            ("Schematic sweep of the LNA core by `scripts/rf_sweep.py` (make sweep), with the bond pads in the "
             "fixture. The bench trims the core to {:g} mA, puts X at {:g} V and holds XR at X. S11 is referred to "
             "100 ohm, S21 runs from 100 ohm into 50 ohm, NF is from .noise with the source resistor at 290 K. "
             "Worst figures are over 0.7 to 1.4 GHz, K and Delta over 0.1 to 10 GHz. The margins are to S11 {:g} dB, "
             "S21 {:g} dB, NF {:g} dB at tt and {:g} dB elsewhere, and K {:g} at every corner, with {:g} of K "
             "counted as 1 dB. The search and its best points also hold a CL step of {:g} dB. Sigma is the "
             "replica formula with the kit's geometry factor at the run's gm/ID, divided by the "
             "degeneration.").format(
                BASE["icore"], BASE["vx"], S11_AIM, S21_AIM, NF_AIM["tt"], NF_LIMIT_CORNERS, K_AIM, K_PER_DB,
                CL_STEP_AIM),
            "",
            "{} runs ({} failed) on {} jobs, {:.0f} s wall and {:.0f} s of CPU time.".format(
                data["runs"], data["failed"], data["jobs"], data["wall"], data["cpu"])]
    out.mkdir(parents=True, exist_ok=True)
    for name, (title, lines) in sections.items():
        (out / name).write_text("\n".join(["## " + title, ""] + lines) + "\n")
        text += ["", "## " + title, ""] + lines
    (out / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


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
