import importlib.util
from pathlib import Path

import pytest

from meas.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("board_tolerance", ROOT / "scripts" / "board_tolerance.py")
tolerance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tolerance)

BOARD = ".param lg_nh=10.7 ls_nh=1.14 ld_nh=33.8\n.subckt board_lg a b\n.ends board_lg\n"


def figures(peak_db=-6.75, rf_margin=None):
    stability = {"phase_margin_deg": 64.4, "feedback_peak_db": peak_db, "feedback_gain_margin_db": 26.5}
    if rf_margin is not None:
        stability["feedback_pm_deg"] = rf_margin
    return {
        "sparam": {"s11_max_db": -9.71, "s21_min_db": 11.96, "k_min": 1.263, "delta_max": 0.918},
        "noise": {"nf_max_db": 2.02},
        "stability": stability,
    }


def cells(text, row=0):
    """The table's heads and one row, as a dictionary."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    values = [cell.strip() for cell in lines[1 + row].strip("|").split("|")]
    return dict(zip(heads, values))


def one_row(found, missed=()):
    boards = {"nominal": tolerance.board_values(BOARD)}
    return tolerance.table([("nominal", "tt", found, list(missed))], boards, "a test run")


def test_each_figure_in_its_column():
    row = cells(one_row(figures(), ["s11"]))
    assert row["s11_max_db"] == "-9.71"
    assert row["s21_min_db"] == "11.96"
    assert row["nf_max_db"] == "2.02"
    assert row["k_min"] == "1.263"
    assert row["delta_max"] == "0.918"
    assert row["phase_margin_deg"] == "64.4"
    assert row["feedback_peak_db"] == "-6.75"
    assert row["feedback_gain_margin_db"] == "26.5"
    assert row["feedback_pm_deg"] == "below 1"
    assert row["choke (nH)"] == "33.8" and row["Lg (nH)"] == "10.7"
    assert row["rows missed"] == "s11"


def test_missing_figure_fails():
    found = figures()
    del found["noise"]["nf_max_db"]
    with pytest.raises(MeasurementError):
        one_row(found)


def test_rf_loop_margin_follows_its_peak():
    assert cells(one_row(figures(peak_db=1.2, rf_margin=48.3)))["feedback_pm_deg"] == "48.3"
    with pytest.raises(MeasurementError):
        one_row(figures(peak_db=1.2))
    with pytest.raises(MeasurementError):
        one_row(figures(peak_db=-1.2, rf_margin=48.3))


def test_cases_one_part_at_a_time():
    found = {case.folder: case for case in tolerance.cases(tolerance.board_values(BOARD))}
    assert len(found) == 7
    assert found["ld_nh_plus10"].value == pytest.approx(37.18)
    assert found["lg_nh_minus10"].value == pytest.approx(9.63)
    assert found["ls_nh_plus20"].value == pytest.approx(1.368)
    assert found["ls_nh_minus20"].part == "ls_nh"


def test_board_without_a_part_fails():
    with pytest.raises(MeasurementError):
        tolerance.board_values(BOARD.replace(" ld_nh=33.8", ""))


def test_log_figures_read_and_garbled_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("s11_max_db = -9.7113\nnote: a line of words\ns21_min_db = 11.964\n")
    assert tolerance.read_figures(log) == {"s11_max_db": -9.7113, "s21_min_db": 11.964}
    log.write_text("s11_max_db = -9.7113\ns21_min_db = nan)\n")
    with pytest.raises(MeasurementError):
        tolerance.read_figures(log)
    with pytest.raises(MeasurementError):
        tolerance.read_figures(tmp_path / "absent.log")


def test_override_that_changes_nothing_fails():
    run = {corner: figures() for corner in tolerance.CORNERS}
    moved = {corner: figures(peak_db=-6.3) for corner in tolerance.CORNERS}
    for corner in tolerance.CORNERS:
        moved[corner]["sparam"]["s21_min_db"] = 11.7
        moved[corner]["noise"]["nf_max_db"] = 2.03
    tolerance.check_reached({"nominal": (run, {}), "choke +10 %": (moved, {})})
    with pytest.raises(MeasurementError):
        tolerance.check_reached({"nominal": (run, {}), "choke +10 %": (run, {})})


def test_missed_rows_by_corner():
    output = ("row s11, missed on the schematic: -6.18973 dB (at most -7) at tt lg_nh=5.0\n"
              "row s21, met on the schematic: 11.5139 dB (at least 10) at tt lg_nh=5.0\n"
              "row nf_corners, missed: 4.2 dB (at most 4) at ss_hot\n")
    assert tolerance.missed_rows(output) == {"tt": ["s11"], "ss_hot": ["nf_corners"]}
