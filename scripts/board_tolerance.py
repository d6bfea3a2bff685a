#!/usr/bin/env python3
"""Board tolerance: the sign-off benches with one board part off its value at a time."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.wrdata import MeasurementError  # noqa: E402

CONFIG = "signoff/lna.toml"
BOARD = ROOT / "bench" / "board.inc"
OUT = ROOT / "build" / "tolerance"

BENCHES = ["sparam", "noise", "stability"]
CORNERS = ["tt", "ss_hot"]
RUNS_AT_ONCE = 3

# relative step of each board part, taken up and down one part at a time
TOLERANCES = {"ld_nh": 0.10, "lg_nh": 0.10, "ls_nh": 0.20}
PART_NAMES = {"lg_nh": "Lg", "ls_nh": "Ls", "ld_nh": "choke"}

# the figures that each bench prints into its own log, as "name = value"
LOGS = {"sparam": "post.log", "noise": "post.log", "stability": "command.log"}

# bench, figure, decimals in the table
COLUMNS = [
    ("sparam", "s11_max_db", 2),
    ("sparam", "s21_min_db", 2),
    ("noise", "nf_max_db", 2),
    ("sparam", "k_min", 3),
    ("sparam", "delta_max", 3),
    ("stability", "phase_margin_deg", 1),
    ("stability", "feedback_peak_db", 2),
    ("stability", "feedback_gain_margin_db", 1),
]


@dataclass(frozen=True)
class Case:
    name: str
    folder: str
    part: str = ""
    value: float = 0.0


def board_values(text):
    """The board parts' nominal values from board.inc's .param lines."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                if name.lower() not in TOLERANCES:
                    continue
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise MeasurementError(f"board.inc: {name} = {value!r} is not a number") from None
    missing = [part for part in TOLERANCES if part not in values]
    if missing:
        raise MeasurementError(f"board.inc sets no {', '.join(missing)}")
    return values


def cases(nominal):
    found = [Case("nominal", "nominal")]
    for part, step in TOLERANCES.items():
        for sign, word in ((1, "plus"), (-1, "minus")):
            percent = round(100 * step)
            value = round(nominal[part] * (1 + sign * step), 6)
            found.append(Case(f"{PART_NAMES[part]} {sign * percent:+d} %", f"{part}_{word}{percent}", part, value))
    return found


def read_figures(path):
    """The "name = value" lines of one bench's log."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def run_folder(out, bench, corner):
    """The one run folder of a bench at a corner; signoff adds the swept parameter to its name."""
    folders = [path for path in (out / "spec" / bench).glob(f"{corner}*")
               if path.name == corner or path.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise MeasurementError(f"{out}: {len(folders)} runs of {bench} at {corner}, expected 1")
    return folders[0]


def missed_rows(output):
    """Rows that signoff reports as missed, by corner."""
    missed = {}
    for line in output.splitlines():
        match = re.match(r"row (\S+), missed\b", line)
        if match and " at " in line:
            corner = line.rsplit(" at ", 1)[1].split()[0]
            missed.setdefault(corner, []).append(match[1])
    return missed


def run_case(case, schematic):
    out = OUT / case.folder
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    if case.part:
        command += ["--at", f"{case.part}={case.value:g}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{case.folder}.log"
    log.write_text(" ".join(command) + "\n" + run.stdout + run.stderr)

    # signoff exits 1 where a row is missed, which the table shows; any other code is a failed run
    if run.returncode not in (0, 1):
        raise MeasurementError(f"{case.name}: signoff exited with {run.returncode}, see {log}")
    values = {}
    for corner in CORNERS:
        values[corner] = {bench: read_figures(run_folder(out, bench, corner) / LOGS[bench]) for bench in BENCHES}
    return values, missed_rows(run.stdout)


def check_reached(results):
    """Fails where a case's figures all equal the nominal ones, as when an override never reached the deck."""
    nominal = results["nominal"][0]
    for name, (values, _) in results.items():
        if name == "nominal":
            continue
        for corner in CORNERS:
            for bench in BENCHES:
                if values[corner][bench] == nominal[corner][bench]:
                    raise MeasurementError(f"{name}: {bench} at {corner} is the nominal run to the last digit")


def rf_loop_margin(figures):
    """The Rf loop's phase margin where |T| crosses 1, or a note where it stays below."""
    peak = figures["feedback_peak_db"]
    margin = figures.get("feedback_pm_deg")
    if peak >= 0 and margin is None:
        raise MeasurementError("the Rf loop reaches 1 but has no phase margin")
    if peak < 0 and margin is not None:
        raise MeasurementError("the Rf loop stays below 1 but has a phase margin")
    return "below 1" if margin is None else f"{margin:.1f}"


def tree():
    """The commit of the tree that ran, and whether it had local changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise MeasurementError("git cannot name the tree")
    return commit.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def table(rows, boards, run):
    """Markdown table of the figures, a row a case and corner.

    rows holds (case name, corner, {bench: {figure: value}}, missed rows), boards each
    case's board values in nH, and run the words that name the run.
    """
    heads = ["case", "corner", "Lg (nH)", "Ls (nH)", "choke (nH)"]
    heads += [name for _, name, _ in COLUMNS] + ["feedback_pm_deg", "rows missed"]
    lines = [f"Board tolerance, {run}.", "",
             "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for name, corner, figures, missed in rows:
        board = boards[name]
        cells = [name, corner] + [f"{board[part]:g}" for part in ("lg_nh", "ls_nh", "ld_nh")]
        for bench, figure, decimals in COLUMNS:
            value = figures.get(bench, {}).get(figure)
            if value is None:
                raise MeasurementError(f"{name} at {corner}: no {bench}.{figure}")
            cells.append(f"{value:.{decimals}f}")
        cells.append(rf_loop_margin(figures["stability"]))
        cells.append(", ".join(missed) if missed else "none")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true", help="lna_core from its schematic, not its extraction")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    nominal = board_values(BOARD.read_text())
    all_cases = cases(nominal)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = {case.name: pool.submit(run_case, case, args.schematic) for case in all_cases}
        results = {name: future.result() for name, future in futures.items()}
    check_reached(results)

    boards = {}
    for case in all_cases:
        boards[case.name] = dict(nominal, **({case.part: case.value} if case.part else {}))
    rows = [(case.name, corner, results[case.name][0][corner], results[case.name][1].get(corner, []))
            for case in all_cases for corner in CORNERS]
    netlist = "schematic" if args.schematic else "extraction"
    text = table(rows, boards, f"lna_core from its {netlist}, signoff sim of {CONFIG} on tree {tree()}")
    (OUT / "table.md").write_text(text)
    print(text)
    print(f"{len(all_cases)} cases at {len(CORNERS)} corners in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"board_tolerance: {error}")
