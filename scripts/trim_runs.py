#!/usr/bin/env python3
"""Trim design runs through signoff sim: the 64 codes, Ls's DC drop, and the strongarm on REP."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# bench name, deck, whether it probes devices by schematic name
BENCHES = {
    "code_sweep": ("bench/sweep/code_sweep.sp", True),
    "trim_ls_q15": ("bench/sweep/trim_ls_q15.sp", False),
    "trim_ls_q1000": ("bench/sweep/trim_ls_q1000.sp", False),
    "strongarm_step": ("bench/sweep/strongarm_step.sp", False),
}
# figures that each bench's tables need
NEEDED = {
    "code_sweep": ["trim_code", "sweep_code", "nearest_code", "lsb_mean_pct", "lsb_kept_pct", "kept_core_ma",
                   "final_error_pct", "final_error_lsb"],
    "trim_ls_q15": ["trim_code", "core_ma", "ls_mv"],
    "trim_ls_q1000": ["trim_code", "core_ma", "ls_mv"],
    "strongarm_step": ["wrong_decisions"],
}
RUNS = {
    "codes": ["code_sweep"],
    "ls": ["trim_ls_q15", "trim_ls_q1000"],
    "strongarm": ["strongarm_step"],
}


def write_config(folder):
    # the configuration stays outside the repository, so CI never sees these benches
    lines = ['include = "{}"'.format(ROOT / "signoff" / "lna.toml")]
    for name, (deck, _) in BENCHES.items():
        lines += ["", "[[bench]]", 'name = "{}"'.format(name), 'deck = "{}"'.format(deck)]
    config = folder / "trim_runs.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def simulate(config, out, bench, corner):
    folder = out / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    if BENCHES[bench][1]:
        command.append("--schematic")
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (out / "{}_{}.log".format(bench, corner)).write_text(done.stdout + done.stderr)
    return collect(out, bench, corner, seconds, done.returncode)


def collect(out, bench, corner, seconds=None, returncode=0):
    summary = (out / "{}_{}.log".format(bench, corner)).read_text()
    run = out / bench / corner / "spec" / bench / corner
    text = (run / "run.log").read_text() if (run / "run.log").exists() else ""
    if seconds is None and text:
        # a report from earlier runs takes the wall time from the run folder
        seconds = (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
    # a figure printed more than once shows as a range and is left out
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    figures = dict(re.findall(r"(\w+)=({})(?:,|$)".format(number), summary.split("\n", 1)[0]))
    return {"bench": bench, "corner": corner, "seconds": seconds or 0.0,
            "ok": returncode == 0 and all(name in figures for name in NEEDED[bench])
                  and "Error" not in summary.split("\n", 1)[0],
            "figures": {k: float(v) for k, v in figures.items()}, "log": text, "summary": summary.strip()}


def rows(log, tag):
    found = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            words = line.split()
            found.append(dict(zip(words[2::2], words[3::2]), id=words[1]))
    return found


def code_tables(results):
    lines = ["| corner | kept code | sweep's last kept code | nearest with half-LSB on | LSB (%) mean / at kept |"
             " I(M1) kept, half on (mA) | error (%) | error (LSB) | wall (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    detail = []
    for r in results:
        f = r["figures"]
        if "final_error_lsb" not in f:
            lines.append("| {} | failed: {} | | | | | | | {:.0f} |".format(
                r["corner"], r["summary"].splitlines()[0], r["seconds"]))
            continue
        lines.append("| {} | {:.0f} | {:.0f} | {:.0f} | {:.3f} / {:.3f} | {:.4f} | {:+.3f} | {:+.3f} | {:.0f} |".format(
            r["corner"], f["trim_code"], f["sweep_code"], f["nearest_code"], f["lsb_mean_pct"],
            f["lsb_kept_pct"], f["kept_core_ma"], f["final_error_pct"], f["final_error_lsb"], r["seconds"]))
        off = rows(r["log"], "CODE")
        on = {row["id"]: row for row in rows(r["log"], "HALF")}
        detail += ["", "{}: code, I(M1) half off / on (mA), I(MR) half off (uA), REP (V), REP > VMID".format(
            r["corner"]), "", "| code | I(M1) off | I(M1) on | I(MR) | REP | verdict |", "|---|---|---|---|---|---|"]
        for row in off:
            detail.append("| {} | {:.4f} | {:.4f} | {:.2f} | {:.3f} | {} |".format(
                row["id"], float(row["core_ma"]), float(on[row["id"]]["core_ma"]),
                float(row["replica_ua"]), float(row["rep_v"]), row["verdict"]))
    return lines, detail


def ls_table(results):
    by = {(r["bench"], r["corner"]): r for r in results}
    lines = ["| corner | code, Q = 15 | I(M1), Q = 15 (mA) | LS (mV) | code, Q = 1000 | I(M1), Q = 1000 (mA) | LS (mV) |"
             " difference (%) | wall (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in sorted({r["corner"] for r in results}, key=CORNERS.index):
        low, high = by[("trim_ls_q15", corner)], by[("trim_ls_q1000", corner)]
        a, b = low["figures"], high["figures"]
        if "core_ma" not in a or "core_ma" not in b:
            lines.append("| {} | failed | | | | | | | |".format(corner))
            continue
        lines.append("| {} | {:.0f} | {:.4f} | {:.2f} | {:.0f} | {:.4f} | {:.3f} | {:+.3f} | {:.0f} + {:.0f} |".format(
            corner, a["trim_code"], a["core_ma"], a["ls_mv"], b["trim_code"], b["core_ma"], b["ls_mv"],
            (a["core_ma"] - b["core_ma"]) / b["core_ma"] * 100, low["seconds"], high["seconds"]))
    return lines


def strongarm_table(results):
    names = {"1": "+0.1 LSB after a settled slot", "2": "-0.1 LSB after a settled slot",
             "3": "+0.1 LSB, REP railed low before", "4": "-0.1 LSB, REP railed high before",
             "5": "+0.1 LSB, REP railed high before", "6": "-0.1 LSB, REP railed low before",
             "7": "+0.1 LSB, step up from 16 below", "8": "-0.1 LSB, step up from 16 below",
             "9": "+0.1 LSB, step down from 16 above", "10": "-0.1 LSB, step down from 16 above"}
    lines = ["| corner | slot | case | previous code | code | IREF (uA) | LSB at IREF (%) | CMP before | CMP | wanted |"
             " REP - VMID after precharge (mV) | at strobe (mV) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        balances = {row["id"]: row for row in rows(r["log"], "BALANCE")}
        slots = rows(r["log"], "SLOT")
        if not slots:
            lines.append("| {} | | failed: {} | | | | | | | | | |".format(r["corner"], r["summary"].splitlines()[0]))
            continue
        for row in slots:
            lsb = balances.get(row["code"], {}).get("lsb_pct", "")
            lines.append("| {} | {} | {} | {} | {} | {:.3f} | {} | {} | {} | {} | {:.1f} | {:.1f} |".format(
                r["corner"], row["id"], names[row["id"]], row["previous_code"], row["code"], float(row["iref_ua"]),
                "{:.3f}".format(float(lsb)) if lsb else "", row["cmp_before"], row["cmp"], row["wanted"],
                float(row["rep_after_precharge_mv"]), float(row["rep_at_strobe_mv"])))
        lines.append("| {} | | wall {:.0f} s, wrong decisions {} | | | | | | | | | |".format(
            r["corner"], r["seconds"], "{:.0f}".format(r["figures"]["wrong_decisions"])
            if "wrong_decisions" in r["figures"] else "not printed"))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_runs"))
    parser.add_argument("--runs", default="codes,ls,strongarm")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--strongarm-corners", default="ss_cold,ff_cold")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="tables from the runs already in --out")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    jobs = []
    for run in args.runs.split(","):
        corners = args.strongarm_corners if run == "strongarm" else args.corners
        jobs += [(bench, corner) for bench in RUNS[run] for corner in corners.split(",")]
    if args.report_only:
        results = [collect(out, *job) for job in jobs]
    else:
        with tempfile.TemporaryDirectory(prefix="trim_runs_") as scratch:
            config = write_config(Path(scratch))
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                results = list(pool.map(lambda job: simulate(config, out, *job), jobs))

    report = []
    detail = []
    picked = [r for r in results if r["bench"] == "code_sweep"]
    if picked:
        summary, detail = code_tables(picked)
        report += ["## Codes 0 to 63", ""] + summary + [""]
    picked = [r for r in results if r["bench"].startswith("trim_ls")]
    if picked:
        report += ["## Ls at Q = 15 and Q = 1000", ""] + ls_table(picked) + [""]
    picked = [r for r in results if r["bench"] == "strongarm_step"]
    if picked:
        report += ["## Strongarm on REP", ""] + strongarm_table(picked) + [""]
    (out / "trim_runs.md").write_text("\n".join(report + detail) + "\n")
    print("\n".join(report))
    print("tables in {}".format(out / "trim_runs.md"))
    failed = [r for r in results if not r["ok"]]
    for r in failed:
        print("failed: {} {}: {}".format(r["bench"], r["corner"], r["summary"].splitlines()[0]), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
