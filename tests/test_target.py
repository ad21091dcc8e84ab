# ============================================================================
# test_target.py    target table of the design file
# ============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from titrate import target
from titrate.target import Target, TargetError

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wakeup_40mhz.toml"
CASES  = Path(__file__).resolve().parent / "cases"
SOURCE = "design.toml"


def good_table():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)["target"]


def with_values(**changes):
    table = good_table()
    table.update(changes)
    return table


def failure(call, *args):
    with pytest.raises(TargetError) as caught:
        call(*args)
    message = str(caught.value)
    assert "\n" not in message
    return message


# ----------------------------------------------------------------------------
# Good design
# ----------------------------------------------------------------------------

def test_design_loads_in_si_units():
    found = target.load(DESIGN)
    expected = {
        "frequency":  40e6,
        "load":       50e-15,
        "supply":     1.2,
        "supply_min": 1.08,
        "supply_max": 1.32,
        "startup":    1e-6,
        "sleep":      20e-9,
    }
    for field, value in expected.items():
        assert getattr(found, field) == pytest.approx(value, rel=1e-12), field
    assert found.kit == "ihp-sg13g2"


def test_record_is_frozen():
    found = target.load(DESIGN)
    assert isinstance(found, Target)
    with pytest.raises(AttributeError):
        found.frequency = 1.0


@pytest.mark.parametrize("text, value", [
    ("40 MHz",    40e6),
    ("40MHz",     40e6),
    ("0.04 GHz",  40e6),
    ("4e7 Hz",    40e6),
    (" 40 MHz ",  40e6),
    ("40000 kHz", 40e6),
    ("1 Hz",      1.0),
])
def test_frequency_spellings(text, value):
    found = target.check(with_values(frequency=text), SOURCE)
    assert found.frequency == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("field, text, value", [
    ("load",    "50 fF",  50e-15),
    ("load",    "0.05 pF", 50e-15),
    ("startup", "1000 ns", 1e-6),
    ("startup", "1 ms",   1e-3),
    ("sleep",   "20 nA",  20e-9),
    ("sleep",   "0.02 uA", 20e-9),
])
def test_prefixes_scale(field, text, value):
    found = target.check(with_values(**{field: text}), SOURCE)
    assert getattr(found, field) == pytest.approx(value, rel=1e-12)


# ----------------------------------------------------------------------------
# Bad design files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, field", [
    ("target_missing_frequency.toml", "frequency"),
    ("target_text_frequency.toml",    "frequency"),
    ("target_unknown_unit.toml",      "frequency"),
    ("target_wrong_unit.toml",        "load"),
    ("target_no_unit.toml",           "supply"),
    ("target_number_value.toml",      "frequency"),
    ("target_zero_frequency.toml",    "frequency"),
    ("target_negative_load.toml",     "load"),
    ("target_supply_outside.toml",    "supply"),
    ("target_supply_reversed.toml",   "supply_min"),
    ("target_wrong_kit.toml",         "kit"),
    ("target_extra_key.toml",         "startup_time"),
])
def test_bad_case_names_file_and_field(case, field):
    path = CASES / case
    message = failure(target.load, path)
    assert message.startswith(f"{path}: target.{field}: ")


@pytest.mark.parametrize("case, words", [
    ("target_missing_frequency.toml", "missing"),
    ("target_text_frequency.toml",    '"forty MHz" does not start with a number'),
    ("target_unknown_unit.toml",      'unknown unit "Mhz", expected Hz'),
    ("target_wrong_unit.toml",        'unknown unit "MHz", expected F'),
    ("target_no_unit.toml",           '"1.2" has no unit, expected V'),
    ("target_number_value.toml",      "must be text with a unit in Hz"),
    ("target_zero_frequency.toml",    "must be above zero, got 0 MHz"),
    ("target_negative_load.toml",     "must be above zero, got -50 fF"),
    ("target_supply_outside.toml",
     "1.4 V lies outside supply_min 1.08 V to supply_max 1.32 V"),
    ("target_supply_reversed.toml",   "1.32 V lies above supply_max 1.08 V"),
    ("target_wrong_kit.toml",         'must be "ihp-sg13g2", got "nokit"'),
    ("target_extra_key.toml",         "unknown key"),
])
def test_bad_case_says_what_is_wrong(case, words):
    assert words in failure(target.load, CASES / case)


def test_garbled_file_fails():
    path = CASES / "target_garbled.toml"
    message = failure(target.load, path)
    assert message.startswith(f"{path}: ")
    assert "line 7" in message


def test_file_without_target_table_fails():
    path = CASES / "target_no_table.toml"
    assert failure(target.load, path) == f"{path}: target: no [target] table"


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    assert failure(target.load, path) == f"{path}: design file not found"


def test_relative_path_is_kept(monkeypatch):
    monkeypatch.chdir(CASES)
    message = failure(target.load, "target_wrong_kit.toml")
    assert message.startswith("target_wrong_kit.toml: target.kit: ")


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("target_*.toml")))
def test_failure_writes_nothing(case, tmp_path, monkeypatch):
    shutil.copy(CASES / case, tmp_path / case)
    before = (tmp_path / case).read_bytes()
    monkeypatch.chdir(tmp_path)

    with pytest.raises(TargetError):
        target.load(case)

    assert [path.name for path in tmp_path.iterdir()] == [case]
    assert (tmp_path / case).read_bytes() == before


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, text, passes", [
    ("frequency", "1 Hz",    True),
    ("frequency", "0 MHz",   False),
    ("frequency", "-40 MHz", False),
    ("load",      "1 fF",    True),
    ("load",      "0 fF",    False),
    ("load",      "-50 fF",  False),
    ("startup",   "1 ns",    True),
    ("startup",   "0 us",    False),
    ("startup",   "-1 us",   False),
    ("sleep",     "1 pA",    True),
    ("sleep",     "0 nA",    False),
    ("sleep",     "-20 nA",  False),
])
def test_quantities_must_be_above_zero(field, text, passes):
    table = with_values(**{field: text})
    if passes:
        target.check(table, SOURCE)
    else:
        message = failure(target.check, table, SOURCE)
        assert message == f"{SOURCE}: target.{field}: must be above zero, got {text}"


@pytest.mark.parametrize("supply, passes", [
    ("1.32 V",  True),
    ("1320 mV", True),
    ("1.321 V", False),
    ("1.08 V",  True),
    ("1079 mV", False),
])
def test_supply_at_the_range_ends(supply, passes):
    table = with_values(supply=supply)
    if passes:
        assert target.check(table, SOURCE).supply == pytest.approx(
            float(supply.split()[0]) * (1e-3 if "mV" in supply else 1), rel=1e-12)
    else:
        message = failure(target.check, table, SOURCE)
        assert message.startswith(f"{SOURCE}: target.supply: {supply} lies outside")


def test_supply_range_of_one_point_passes():
    table = with_values(supply="1.2 V", supply_min="1200 mV", supply_max="1.2 V")
    found = target.check(table, SOURCE)
    assert found.supply_min == found.supply == found.supply_max


def test_supply_min_just_above_max_fails():
    table = with_values(supply_min="1.321 V", supply_max="1.32 V")
    message = failure(target.check, table, SOURCE)
    assert message.startswith(f"{SOURCE}: target.supply_min: ")


@pytest.mark.parametrize("field, text", [
    ("frequency", "40 mhz"),
    ("frequency", "40 Hertz"),
    ("frequency", "40 MMHz"),
    ("load",      "50 ff"),
    ("load",      "50 F F"),
    ("startup",   "1 µs"),
    ("startup",   "1 sec"),
    ("supply",    "1.2 v"),
    ("sleep",     "20 nV"),
])
def test_unit_must_match_exactly(field, text):
    message = failure(target.check, with_values(**{field: text}), SOURCE)
    assert message.startswith(f"{SOURCE}: target.{field}: unknown unit")


@pytest.mark.parametrize("text", ["MHz", "", "   ", "forty", "nan Hz", "inf Hz",
                                  "1e999 Hz", "1,5 MHz", "40\nMHz"])
def test_frequency_text_is_not_a_number(text):
    message = failure(target.check, with_values(frequency=text), SOURCE)
    assert message.startswith(f"{SOURCE}: target.frequency: ")


@pytest.mark.parametrize("value", [40000000, 40e6, True, ["40 MHz"]])
def test_frequency_must_be_text(value):
    message = failure(target.check, with_values(frequency=value), SOURCE)
    assert message.startswith(f"{SOURCE}: target.frequency: must be text with a unit in Hz")


@pytest.mark.parametrize("kit", ["nokit", "IHP-SG13G2", "", 13])
def test_kit_must_match(kit):
    message = failure(target.check, with_values(kit=kit), SOURCE)
    assert message.startswith(f"{SOURCE}: target.kit: ")


def test_check_needs_a_table():
    assert failure(target.check, "40 MHz", SOURCE) == f"{SOURCE}: target: must be a table"
