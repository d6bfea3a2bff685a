import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rf_sweep  # noqa: E402

F1, F2 = 0.7e9, 1.4e9


def rc_for(gamma):
    """R*C whose flat Bode-Fano bound over F1 to F2 is gamma, by hand from the series R-C form."""
    return math.log(1 / gamma) * (1 / (2 * math.pi * F1) - 1 / (2 * math.pi * F2)) / math.pi


def test_bode_fano_known_answer():
    assert rf_sweep.bode_fano_s11_db(100.0, rc_for(0.1) / 100.0, F1, F2) == pytest.approx(-20.0, abs=1e-9)


def test_bode_fano_scales_with_rc():
    c = rc_for(0.1) / 50.0
    assert rf_sweep.bode_fano_s11_db(50.0, 2 * c, F1, F2) == pytest.approx(-40.0, abs=1e-9)
    assert rf_sweep.bode_fano_s11_db(25.0, c, F1, F2) == pytest.approx(-10.0, abs=1e-9)


def test_one_resonator_matched_source():
    # Q B = 2 with R equal to the source: |Gamma| = 2 / sqrt(8)
    r = 100.0
    w0 = 2 * math.pi * math.sqrt(F1 * F2)
    c = (F2 - F1) / math.sqrt(F1 * F2) / (2 * w0 * r)
    expected = 20 * math.log10(2 / math.sqrt(8))
    assert rf_sweep.one_resonator_s11_db(r, c, F1, F2, source=r) == pytest.approx(expected, abs=1e-9)
    best = (math.sqrt(5) - 1) / (math.sqrt(5) + 1)
    assert rf_sweep.one_resonator_s11_db(r, c, F1, F2) == pytest.approx(10 * math.log10(best), abs=1e-9)


def test_bound_below_one_resonator():
    assert rf_sweep.bode_fano_s11_db(50.0, 1.3e-12, F1, F2) < rf_sweep.one_resonator_s11_db(50.0, 1.3e-12, F1, F2)


def test_series_rc():
    c = 1.5e-12
    r, found = rf_sweep.series_rc(complex(40.0, -1 / (2 * math.pi * 1.4e9 * c)), 1.4e9)
    assert (r, found) == (pytest.approx(40.0), pytest.approx(c))


@pytest.mark.parametrize("args", [(-1.0, 1e-12, F1, F2), (50.0, 0.0, F1, F2), (50.0, 1e-12, F2, F1),
                                  (float("nan"), 1e-12, F1, F2), ("50", 1e-12, F1, F2), (50.0, 1e-12, 0.0, F2)])
def test_garbled_load_fails(args):
    with pytest.raises(ValueError):
        rf_sweep.bode_fano_s11_db(*args)
    with pytest.raises(ValueError):
        rf_sweep.one_resonator_s11_db(*args)


@pytest.mark.parametrize("z", [complex(40, 10), complex(-5, -80), complex(float("nan"), -80)])
def test_garbled_impedance_fails(z):
    with pytest.raises(ValueError):
        rf_sweep.series_rc(z, 1.4e9)


def test_feedback_in_own_netlist():
    core = rf_sweep.core_cell(rf_sweep.BASE)
    assert "XRF G FB VSS sky130_fd_pr__res_high_po W=1.41 L={:g} ".format(rf_sweep.BASE["rf_l"]) in core
    assert "XCF FB LD sky130_fd_pr__cap_mim_m3_1 W=25.64 L=25.64 MF=4 m=4" in core
    assert "XRF" not in rf_sweep.core_cell(rf_sweep.BASE, "lna_core_open", feedback=False)


def test_rf_length_round_trip():
    assert rf_sweep.high_po_ohms(rf_sweep.high_po_length(3230.0)) == pytest.approx(3230.0, abs=5)


def test_open_feedback_needs_both_devices():
    core = ".subckt lna_core G LD VSS\nXRF G FB VSS sky130_fd_pr__res_high_po W=1.41 L=12.8\n.ends\n"
    with pytest.raises(SystemExit):
        rf_sweep.open_feedback(core)
