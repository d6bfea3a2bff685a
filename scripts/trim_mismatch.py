#!/usr/bin/env python3
"""Static trim of lna_amp over fixed mismatch seeds, and the split of the trimmed current's error into its terms."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 4.0
IREF_UA = 250.0
REPLICA_RATIO = 16
LIMIT_PCT = 5.0

FIGURES = ["code", "core_ma", "replica_ua", "input_ua", "mirror_ua", "step_code",
           "step_low_ua", "step_high_ua", "half_off_ua"]

# After the search, REP is held at VMID, where the comparator judges it. Left free, REP falls once the
# replica outruns the sense mirror, and the mirror then caps I(MR) at its own current.
MEASURE = """.control
set final_code = $code
op
let supply = v(vdd)
set supply_level = "$&supply"
let vmid_level = v(vmid)
set vmid_level = "$&vmid_level"
let core_ma = 1e3 * i(vcore_sense)
let input_ua = -1e6 * i(viref_sense)
echo "TRIM code = $final_code"
echo "TRIM core_ma = $&core_ma"
echo "TRIM input_ua = $&input_ua"

alter vforce dc = $vmid_level
alter rforce = 1e-3
op
let replica_ua = 1e6 * i(v.xdut.vrep_sense)
let mirror_ua = replica_ua + 1e6 * i(vforce)
echo "TRIM replica_ua = $&replica_ua"
echo "TRIM mirror_ua = $&mirror_ua"

set step_code = $final_code
if $final_code = 63
  set step_code = 62
end
echo "TRIM step_code = $step_code"
alter vhalf dc = 0
foreach step 0 1
  let rest = $step_code + $step
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    if rest >= weight
      alter vb$bit dc = $supply_level
      let rest = rest - weight
    else
      alter vb$bit dc = 0
    end
  end
  op
  let step_ua = 1e6 * i(v.xdut.vrep_sense)
  if $step = 0
    echo "TRIM step_low_ua = $&step_ua"
  else
    echo "TRIM step_high_ua = $&step_ua"
  end
  if $step_code + $step = $final_code
    echo "TRIM half_off_ua = $&step_ua"
  end
end
.endc
"""


class DeckError(Exception):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise DeckError("expected one '{}' in the deck, found {}".format(old.strip(), text.count(old)))
    return text.replace(old, new)


def control_blocks(text):
    return list(re.finditer(r"^\.control\n.*?^\.endc\n", text, re.M | re.S))


def search_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line and not line.startswith("*") and line not in (".control", ".endc")]


def sample_deck(text, trim, seed):
    """The sparam deck of a signoff run as a mismatch sample: the search, then MEASURE."""
    if not re.search(r"^\.param MC_MM_SWITCH=0$", text, re.M):
        raise DeckError("no MC_MM_SWITCH in the deck")
    text = re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, count = re.subn(r"^\.option seed=\d+ *$", ".option seed={}".format(seed), text, flags=re.M)
    if count != 1:
        raise DeckError("expected one .option seed line, found {}".format(count))

    # current senses as the whole bench has them, and a source that can hold REP at VMID
    text = replace_once(text, "xcore GC NB ND LS LD VCAS X XR VCR REP VSS lna_core\n",
                        "xcore GC NB ND LS LD VCAS X XR VCR REP_CORE VSS lna_core\nvrep_sense REP REP_CORE 0\n")
    text = replace_once(text, "\nxchoke vdd ld board_choke\n",
                        "\nvcore_sense vdd choke_top dc 0\nxchoke choke_top ld board_choke\n")
    text = replace_once(text, "\nxdut rfin rfout ls ld iref ",
                        "\nviref_sense iref iref_in 0\nvforce rep_force 0 dc 0\nrforce rep rep_force 1e12"
                        "\nxdut rfin rfout ls ld iref_in ")

    blocks = control_blocks(text)
    searches = [b for b in blocks if "foreach bit" in b.group(0)]
    if len(searches) != 1:
        raise DeckError("expected one trim search in the deck, found {}".format(len(searches)))
    if search_lines(searches[0].group(0)) != search_lines(trim):
        raise DeckError("the deck's trim search differs from bench/trim.inc")
    for block in reversed(blocks):
        if block is searches[0]:
            text = text[:block.end()] + MEASURE + text[block.end():]
        else:
            text = text[:block.start()] + text[block.end():]
    return text


def parse(log):
    found = dict(re.findall(r"^TRIM (\w+) = (\S+)$", log, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DeckError("no {} in the log".format(", ".join(missing)))
    return {name: float(found[name]) for name in FIGURES}


def split(record):
    """The trimmed current's error and its factors, in % and the quantisation also in LSB."""
    r = record
    lsb = r["step_high_ua"] - r["step_low_ua"]
    if lsb <= 0:
        raise DeckError("the DAC step at code {:.0f} is not positive".format(r["step_code"]))
    return {
        "error_pct": 100 * (r["core_ma"] / TARGET_MA - 1),
        "ratio_pct": 100 * (r["core_ma"] * 1e3 / (REPLICA_RATIO * r["replica_ua"]) - 1),
        "quantisation_pct": 100 * (r["replica_ua"] / r["mirror_ua"] - 1),
        "quantisation_lsb": (r["replica_ua"] - r["mirror_ua"]) / lsb,
        "mirror_pct": 100 * (r["mirror_ua"] / r["input_ua"] - 1),
        "input_pct": 100 * (r["input_ua"] / IREF_UA - 1),
        "half_lsb": (r["replica_ua"] - r["half_off_ua"]) / lsb,
        "lsb_pct": 100 * lsb / r["mirror_ua"],
        # the search's code is right when the threshold lies between it and the next code
        "code_right": r["half_off_ua"] < r["mirror_ua"] < r["half_off_ua"] + lsb,
        "code": r["code"],
    }


def summary(splits, seeds):
    if len(splits) < 2 or len(splits) != len(seeds):
        raise DeckError("too few samples")
    table = {}
    for name in ["error_pct", "ratio_pct", "quantisation_pct", "quantisation_lsb", "mirror_pct", "input_pct",
                 "half_lsb", "lsb_pct", "code"]:
        values = [s[name] for s in splits]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        table[name] = {"mean": mean, "sigma": sigma, "error": sigma / len(values) ** 0.5,
                       "min": min(values), "max": max(values)}
    errors = [s["error_pct"] for s in splits]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return {"terms": table, "samples": len(splits),
            "outside": sum(abs(e) > LIMIT_PCT for e in errors),
            "worst_seed": seeds[worst], "worst_pct": errors[worst],
            "wrong_codes": sum(not s["code_right"] for s in splits),
            "at_ends": sum(s["code"] in (0, 63) for s in splits),
            "in_half_lsb": sum(abs(s["quantisation_lsb"]) <= 0.5 for s in splits)}


def report(result, corner, nominal):
    terms = result["terms"]
    names = [("error_pct", "trimmed current's error (%)"), ("ratio_pct", "replica ratio I(M1)/(16 I(MR)) (%)"),
             ("quantisation_pct", "quantisation I(MR)/threshold (%)"),
             ("quantisation_lsb", "quantisation (LSB)"), ("mirror_pct", "threshold/IREF into the mirror (%)"),
             ("input_pct", "IREF into the mirror/250 uA (%)"), ("half_lsb", "HALF (LSB)"),
             ("lsb_pct", "LSB at the final code (%)"), ("code", "final code")]
    lines = ["| {} | mean | standard error | sigma | min | max | nominal |".format(corner),
             "|---|---|---|---|---|---|---|"]
    for name, label in names:
        t = terms[name]
        lines.append("| {} | {:+.3f} | {:.3f} | {:.3f} | {:+.3f} | {:+.3f} | {:+.3f} |".format(
            label, t["mean"], t["error"], t["sigma"], t["min"], t["max"], nominal[name]))
    lines += ["", "{} samples, {} outside {:g} %, worst {:+.2f} % (seed {}). Quantisation within half an LSB in {}, "
              "code not the one below the threshold in {}, code at 0 or 63 in {}.".format(
                  result["samples"], result["outside"], LIMIT_PCT, result["worst_pct"], result["worst_seed"],
                  result["in_half_lsb"], result["wrong_codes"], result["at_ends"])]
    return lines


def base_deck(out, config, corner, schematic):
    folder = out / "base" / corner
    command = ["signoff", "sim", config, "sparam", "--corner", corner, "--samples", "0", "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = folder / "spec" / "sparam" / corner
    init = folder / "spice" / ".spiceinit"
    if done.returncode != 0 or not (run / "run.sp").exists() or not init.exists():
        sys.exit("signoff sim of the sparam bench failed at {}:\n{}".format(corner, done.stdout + done.stderr))
    return run, init


def run_sample(job):
    folder, text, init, cells = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(init, folder / ".spiceinit")
    shutil.copy(cells, folder / "cells.spice")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    try:
        return parse((folder / "run.log").read_text(errors="replace"))
    except DeckError as error:
        print("{}: {}".format(folder, error), file=sys.stderr)
        return None


def run_seeds(out, run, init, trim, seeds, jobs, nominal=False):
    text = (run / "run.sp").read_text()
    jobs_list = []
    for seed in seeds:
        deck = sample_deck(text, trim, seed)
        if nominal:
            deck = deck.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
        jobs_list.append((out / "seed{:03d}".format(seed), deck, init, run / "cells.spice"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_sample, jobs_list))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "trim_mismatch"))
    parser.add_argument("--config", default="signoff/lna.toml", help="a configuration with the sparam bench")
    parser.add_argument("--schematic", action="store_true", help="lna_core's schematic in place of its extraction")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    trim = (ROOT / "bench" / "trim.inc").read_text()
    before = os.times()

    lines = []
    failed = 0
    for corner in args.corners.split(","):
        run, init = base_deck(out, args.config, corner, args.schematic)
        nominal = run_seeds(out / corner / "nominal", run, init, trim, [1], 1, nominal=True)[0]
        if nominal is None:
            sys.exit("nominal run failed at {}".format(corner))

        # the draw must change with the seed and repeat with it, the repeat in a folder of its own
        probe = run_seeds(out / corner / "probe", run, init, trim, [1, 2], args.jobs)
        probe += run_seeds(out / corner / "probe_repeat", run, init, trim, [1], 1)
        if any(p is None for p in probe):
            sys.exit("probe run failed at {}".format(corner))
        if probe[0]["replica_ua"] == probe[1]["replica_ua"] or probe[0] != probe[2]:
            sys.exit("mismatch does not follow the seed at {}".format(corner))

        seeds = list(range(1, args.samples + 1))
        records = run_seeds(out / corner, run, init, trim, seeds, args.jobs)
        kept = [(seed, r) for seed, r in zip(seeds, records) if r is not None]
        failed += len(records) - len(kept)
        rows = ["seed,code,core_ma,replica_ua,input_ua,mirror_ua,half_off_ua,step_low_ua,step_high_ua"]
        rows += ["{},{:.0f},{:.6f},{:.5f},{:.5f},{:.5f},{:.5f},{:.5f},{:.5f}".format(
            seed, r["code"], r["core_ma"], r["replica_ua"], r["input_ua"], r["mirror_ua"], r["half_off_ua"],
            r["step_low_ua"], r["step_high_ua"]) for seed, r in kept]
        (out / corner / "samples.csv").write_text("\n".join(rows) + "\n")
        result = summary([split(r) for _, r in kept], [seed for seed, _ in kept])
        lines += report(result, corner, split(nominal)) + [""]

    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    lines.append("Failed samples: {}. CPU time {:.0f} s.".format(failed, cpu))
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
