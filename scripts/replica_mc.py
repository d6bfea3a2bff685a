#!/usr/bin/env python3
"""Mismatch run of the replica ratio I(M1)/(16 I(MR)) over fixed seeds."""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rf_sweep import ROOT, fill_template  # noqa: E402

TEMPLATE = ROOT / "bench" / "sweep" / "replica_mc.sp"
CELLS = ROOT / "build" / "xschem"


def write_deck(folder, corner, seed):
    fields = {"SEED": str(seed), "CORNER": corner,
              "CORE": str(CELLS / "lna_core.spice"), "IO": str(CELLS / "rf_io.spice")}
    return fill_template(TEMPLATE, corner, fields, folder, "sample.sp", mismatch=True)


def run(job):
    folder, deck = job
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, timeout=300)
    found = dict(re.findall(r"^MC (\w+) = (\S+)", (folder / "ngspice.log").read_text(), re.M))
    if "ratio" not in found:
        return None
    return {k: float(v) for k, v in found.items()}


def sample(out, corner, seeds, jobs):
    jobs_list = [(out / corner / "seed{:03d}".format(s), None) for s in seeds]
    jobs_list = [(folder, write_deck(folder, corner, s)) for (folder, _), s in zip(jobs_list, seeds)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, jobs_list))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    for cell in ("lna_core", "rf_io"):
        if not (CELLS / "{}.spice".format(cell)).exists():
            sys.exit("missing {}/{}.spice; run make netlists first".format(CELLS, cell))

    # the draw must change with the seed and repeat with it
    # the repeat runs in a folder of its own, since two runs of one seed would share one
    probe = sample(out / "probe", "tt", [1, 2], args.jobs) + sample(out / "probe_repeat", "tt", [1], 1)
    if any(r is None for r in probe):
        sys.exit("probe run failed, see {}".format(out / "probe"))
    if probe[0]["ratio"] == probe[1]["ratio"] or probe[0]["ratio"] != probe[2]["ratio"]:
        sys.exit("mismatch does not follow the seed: {}".format([r["ratio"] for r in probe]))

    before = os.times()
    lines = ["| corner | samples | mean ratio | sigma (%) | min | max | outside 5 % | MR drain - X mean (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    failed = 0
    for corner in args.corners.split(","):
        results = sample(out, corner, range(1, args.samples + 1), args.jobs)
        ratios = [r["ratio"] for r in results if r]
        failed += len(results) - len(ratios)
        if len(ratios) < 2:
            sys.exit("too few samples at {}".format(corner))
        mean = statistics.fmean(ratios)
        sigma = 100 * statistics.stdev(ratios) / mean
        dx = 1000 * statistics.fmean(r["dx"] for r in results if r)
        outside = sum(abs(x - 1) > 0.05 for x in ratios)
        lines.append("| {} | {} | {:.4f} | {:.2f} | {:.4f} | {:.4f} | {} of {} | {:.1f} |".format(
            corner, len(ratios), mean, sigma, min(ratios), max(ratios), outside, len(ratios), dx))
        (out / corner / "ratios.txt").write_text("\n".join("{:.6f}".format(x) for x in ratios) + "\n")
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    lines += ["", "Probe ratios for seeds 1, 2, 1: {}".format(
        ", ".join("{:.5f}".format(r["ratio"]) for r in probe)),
        "Failed samples: {}. CPU time {:.0f} s.".format(failed, cpu)]
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
