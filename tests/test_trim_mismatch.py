import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_mismatch", ROOT / "scripts" / "trim_mismatch.py")
trim_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_mismatch)

TRIM = (ROOT / "bench" / "trim.inc").read_text()

DECK = """* run at tt
.param MC_MM_SWITCH=0
.option seed=1 
.subckt lna_amp RFIN REP VSS
xcore GC NB ND LS LD VCAS X XR VCR REP VSS lna_core
.ends lna_amp
vsupply vdd 0 1.8
xdut rfin rfout ls ld iref rep vmid b5 b4 b3 b2 b1 b0 half bypass precharge vdd 0 lna_amp
xchoke vdd ld board_choke
{search}.control
sp lin 36 0.7G 1.4G
.endc
.param MC_MM_SWITCH=0
.end
"""


def deck(search=None):
    if search is None:
        search = "".join(line.strip() + "\n" for line in TRIM.splitlines() if not line.startswith("*"))
    return DECK.format(search=search)


def record(**changes):
    # LSB 2.5 uA, HALF 0.75 LSB, 0.25 LSB above a threshold 0.2 % above the mirror's input, ratio 0.5 % high
    values = {"code": 31, "core_ma": 4.0 * 1.005 * 250.625 / 250.0, "replica_ua": 250.625, "input_ua": 250.0 / 1.002,
              "mirror_ua": 250.0, "step_code": 31, "step_low_ua": 248.75, "step_high_ua": 251.25,
              "half_off_ua": 248.75}
    values.update(changes)
    return values


def test_deck_takes_seed_senses_and_measure():
    text = trim_mismatch.sample_deck(deck(), TRIM, 17)
    assert ".option seed=17\n" in text and "seed=1 " not in text
    assert text.count(".param MC_MM_SWITCH=1") == 2 and "MC_MM_SWITCH=0" not in text
    assert "xcore GC NB ND LS LD VCAS X XR VCR REP_CORE VSS lna_core\nvrep_sense REP REP_CORE 0\n" in text
    assert "vcore_sense vdd choke_top dc 0\nxchoke choke_top ld board_choke" in text
    assert "viref_sense iref iref_in 0" in text and "xdut rfin rfout ls ld iref_in " in text
    assert "sp lin" not in text
    assert text.index("foreach bit") < text.index("TRIM core_ma") < text.index("\n.end\n")


def test_deck_without_seed_line_fails():
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.sample_deck(deck().replace(".option seed=1 \n", ""), TRIM, 3)


def test_deck_with_another_search_fails():
    changed = deck().replace("if v(rep) > v(vmid)", "if v(rep) < v(vmid)")
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.sample_deck(changed, TRIM, 3)


def test_deck_without_core_fails():
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.sample_deck(deck().replace("REP VSS lna_core", "REP VSS lna_other"), TRIM, 3)


def test_parse_reads_every_figure():
    log = "trim_code = 31\n" + "".join("TRIM {} = {}\n".format(name, k + 1.5)
                                       for k, name in enumerate(trim_mismatch.FIGURES))
    found = trim_mismatch.parse(log)
    assert found["code"] == 1.5 and found["half_off_ua"] == len(trim_mismatch.FIGURES) + 0.5


def test_parse_with_figure_missing_fails():
    log = "".join("TRIM {} = 1.0\n".format(name) for name in trim_mismatch.FIGURES if name != "mirror_ua")
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.parse(log)


def test_parse_with_garbled_value_fails():
    log = "".join("TRIM {} = 1.0\n".format(name) for name in trim_mismatch.FIGURES)
    with pytest.raises(ValueError):
        trim_mismatch.parse(log.replace("TRIM core_ma = 1.0", "TRIM core_ma = 1.0x"))


def test_split_of_a_known_record():
    s = trim_mismatch.split(record())
    assert s["ratio_pct"] == pytest.approx(0.5)
    assert s["quantisation_pct"] == pytest.approx(0.25)
    assert s["quantisation_lsb"] == pytest.approx(0.25)
    assert s["mirror_pct"] == pytest.approx(0.2)
    assert s["input_pct"] == pytest.approx(100 * (1 / 1.002 - 1))
    assert s["half_lsb"] == pytest.approx(0.75)
    assert s["lsb_pct"] == pytest.approx(1.0)
    assert s["code_right"]
    assert s["error_pct"] == pytest.approx(100 * (1.005 * 1.0025 - 1))


def test_split_sign_follows_the_current():
    low = trim_mismatch.split(record(core_ma=3.9, replica_ua=249.5))
    assert low["error_pct"] == pytest.approx(-2.5)
    assert low["quantisation_lsb"] == pytest.approx(-0.2)


def test_split_finds_a_wrong_code():
    # the threshold above the next code: the search stopped one code low
    assert not trim_mismatch.split(record(mirror_ua=251.5))["code_right"]


def test_split_with_a_falling_step_fails():
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.split(record(step_high_ua=248.0))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_either_order(order):
    splits = [trim_mismatch.split(record(core_ma=ma)) for ma in (4.1, 3.7, 4.22)][::order]
    seeds = [11, 12, 13][::order]
    result = trim_mismatch.summary(splits, seeds)
    assert result["worst_seed"] == 12 and result["worst_pct"] == pytest.approx(-7.5)
    assert result["outside"] == 2
    assert result["terms"]["error_pct"]["mean"] == pytest.approx((2.5 - 7.5 + 5.5) / 3)


def test_summary_standard_error():
    splits = [trim_mismatch.split(record(core_ma=ma)) for ma in (3.96, 4.04, 3.96, 4.04)]
    terms = trim_mismatch.summary(splits, [1, 2, 3, 4])["terms"]["error_pct"]
    assert terms["mean"] == pytest.approx(0.0, abs=1e-9)
    assert terms["sigma"] == pytest.approx(2 / 3 ** 0.5)
    assert terms["error"] == pytest.approx(terms["sigma"] / 2)


def test_summary_counts_codes_at_the_ends():
    splits = [trim_mismatch.split(record(code=code)) for code in (0, 1, 62, 63)]
    assert trim_mismatch.summary(splits, [1, 2, 3, 4])["at_ends"] == 2


def test_summary_of_one_sample_fails():
    with pytest.raises(trim_mismatch.DeckError):
        trim_mismatch.summary([trim_mismatch.split(record())], [1])
