# ============================================================================
# test_bias_study.py    bias study figures and the chosen bias
# ============================================================================

from pathlib import Path

import pytest

from titrate import bias_study, netlist, tables
from titrate.bias_study import Point, Row, StudyError
from titrate.kit import find_kit

ROOT       = Path(__file__).resolve().parents[1]
DESIGN     = ROOT / "titrate" / "starting_sizes.toml"
SIZED      = ROOT / "designs" / "wakeup_40mhz.sized.toml"
STUDY      = ROOT / "designs" / "bias_study.toml"
LIMITS     = ROOT / "signoff" / "wakeup_clock.limits.toml"
CASES      = Path(__file__).resolve().parent / "cases"
DRIFT_MAX  = 5.0
WINDOW     = (28.0, 52.0)
WINDOW_TT  = (36.0, 44.0)
CMIM_FF    = 1.5


def point(supply, freq):
    return Point("tt", supply, freq, 20.0, 0.1, "n1")


def row(low, nominal, high):
    return Row("tt", (point(1.08, low), point(1.2, nominal), point(1.32, high)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_drift_takes_the_larger_change_in_both_orders():
    assert row(38.0, 40.0, 41.0).drift_pct() == pytest.approx(-5.0)
    assert row(41.0, 40.0, 38.0).drift_pct() == pytest.approx(-5.0)
    assert row(39.0, 40.0, 42.4).drift_pct() == pytest.approx(6.0)
    assert row(42.4, 40.0, 39.0).drift_pct() == pytest.approx(6.0)


def test_drift_without_the_nominal_run_fails():
    broken = Row("tt", (point(1.08, 38.0), point(1.32, 41.0)))
    with pytest.raises(StudyError, match="no run at 1.2 V"):
        broken.drift_pct()


def test_weakest_device_in_both_orders():
    assert bias_study.weakest({"n1": 0.12, "p2": 0.08}) == "p2"
    assert bias_study.weakest({"p2": 0.08, "n1": 0.12}) == "p2"
    with pytest.raises(StudyError):
        bias_study.weakest({})


def test_markdown_names_the_command():
    candidate = bias_study.load_candidate(STUDY, "ideal", netlist.load_design(DESIGN))
    text = bias_study.markdown(candidate, [row(39.5, 40.0, 41.0)], "titrate bias-study X")
    assert "`titrate bias-study X`" in text
    assert "| tt " in text and "+2.5 %" in text


# ----------------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path, name, words", [
    (STUDY, "nokit", "no candidate 'nokit'"),
    (CASES / "study_bad.toml", "broken", "candidate.broken.template must be text"),
    (CASES / "study_garbled.toml", "ideal", "study_garbled.toml"),
    (CASES / "study_absent.toml", "ideal", "not found"),
])
def test_bad_study_file_fails(path, name, words):
    with pytest.raises(StudyError) as error:
        bias_study.load_candidate(path, name, netlist.load_design(DESIGN))
    assert words in str(error.value)


def test_candidate_missing_a_size_fails():
    # The mirror sizes build the ring's banks, so the candidate is refused as
    # it is loaded rather than when its template is rendered.
    with pytest.raises(StudyError, match="candidate.ideal.mirror_nmos"):
        bias_study.load_candidate(CASES / "study_missing_size.toml", "ideal",
                                  netlist.load_design(DESIGN))


def test_template_missing_a_size_fails():
    candidate = bias_study.load_candidate(STUDY, "resistor", netlist.load_design(DESIGN))
    del candidate.params["switch"]
    with pytest.raises(StudyError, match="switch"):
        bias_study.bias_text(candidate)


def test_reference_devices_off_the_ring_unit_are_refused():
    # The ideal candidate's 0.625/1 diode against the 0.81/3 starving unit
    with pytest.raises(StudyError, match="must share one nmos unit"):
        bias_study.load_candidate(STUDY, "ideal", netlist.load_design(SIZED))


def test_ring_keys_change_only_the_candidate():
    design = netlist.load_design(DESIGN)
    candidate = bias_study.load_candidate(STUDY, "ring_first_cut", design)
    assert candidate.design["sizing"]["ring_stage"]["inv_nmos"] == {"w": 0.5, "l": 0.13}
    assert design["sizing"]["ring_stage"]["inv_nmos"] == {"w": 1.0, "l": 0.4}


@pytest.mark.parametrize("name", ["ring_first_cut", "summed_first_cut"])
def test_reference_sizes_of_the_candidate_build_the_banks(name):
    design = netlist.load_design(DESIGN)
    candidate = bias_study.load_candidate(STUDY, name, design)
    bias = candidate.design["sizing"]["bias"]
    for device in bias_study.REFERENCE:
        assert bias[device] == candidate.params[device]
    assert bias["diode"] == {"w": 0.5, "l": 1.0, "units": 1}
    assert design["sizing"]["bias"]["diode"] == {"w": 0.625, "l": 1.0, "units": 1}
    assert "xdn0  vbn   vbn  vss  vss  sg13_lv_nmos  w=0.5u  l=1u" in \
        netlist.nmos_bank(candidate.design)


@pytest.mark.parametrize("name", ["ideal", "resistor", "summed"])
def test_study_deck_holds_the_reference_devices_once(name):
    candidate = bias_study.load_candidate(STUDY, name, netlist.load_design(DESIGN))
    deck = bias_study.deck(candidate, tables.Corner("tt", "tt", 27.0), 1.2, find_kit())
    lines = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert [words[-1] for words in lines].count("nmos_bank") == 1
    assert [words[-1] for words in lines].count("pmos_bank") == 1
    for prefix in ("xdn", "xmm", "xdp"):
        assert len([words for words in lines if words[0].startswith(prefix)]) == 1, prefix


@pytest.mark.parametrize("path, units", [(DESIGN, 1), (SIZED, 2)])
def test_headroom_probes_name_each_stage_in_the_banks(path, units):
    design = netlist.load_design(path)
    banks = {"xnb": netlist.nmos_bank(design), "xpb": netlist.pmos_bank(design)}
    devices = bias_study.starving_devices(design)
    assert list(devices) == [1, 2, 3, 4, 5]
    for stage, paths in devices.items():
        for path, node in zip(paths, ("nn", "np")):
            ring, bank, device = path.split(".")
            assert (ring, device[-1]) == ("xring", str((stage - 1) * units))
            line = next(line.split() for line in banks[bank].splitlines()
                        if line.startswith(device + " "))
            assert line[1] == f"{node}{stage}"
    probes = bias_study.probes(design=design)
    assert probes[2:4] == [f"@n.xring.xnb.xmns{units}.nsg13_lv_nmos[vdss]",
                           f"@n.xring.xpb.xmps{units}.nsg13_lv_pmos[vdss]"]
    measures = "\n".join(bias_study.headroom_measures(1.2, design=design))
    assert "find v(xring.nn3) at=t_fall3" in measures
    assert "find v(xring.np3) at=t_rise3" in measures


def test_bias_core_candidate_starts_from_the_design_file():
    design = netlist.load_design(DESIGN)
    candidate = bias_study.load_candidate(STUDY, "summed_k2", design)
    assert candidate.params["r_vt"] == {"w": 0.5, "l": 288.0}
    assert candidate.params["loop_pmos"] == design["sizing"]["bias"]["loop_pmos"]


# ----------------------------------------------------------------------------
# Chosen bias on the schematic
# ----------------------------------------------------------------------------

# The sign-off run measures drift and frequency of the sized macro at every
# corner, so the chosen bias of the study runs here at tt and at ss_cold,
# where the study found its worst drift.
CHOSEN_CORNERS = ("tt", "ss_cold")


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    candidate = bias_study.load_candidate(STUDY, "summed", netlist.load_design(DESIGN))
    folder = tmp_path_factory.mktemp("study")
    return bias_study.study(candidate, LIMITS, folder, tables.workers_default(),
                            progress=lambda line: None, names=CHOSEN_CORNERS)


@pytest.mark.ngspice
def test_chosen_bias_drift_within_five_percent(chosen):
    assert [entry.corner for entry in chosen] == list(CHOSEN_CORNERS)
    drifts = {entry.corner: entry.drift_pct() for entry in chosen}
    assert all(abs(value) <= DRIFT_MAX for value in drifts.values()), drifts


@pytest.mark.ngspice
def test_chosen_bias_frequency_windows(chosen):
    low, high = WINDOW
    for entry in chosen:
        for run in entry.points:
            assert low <= run.freq_mhz <= high, (entry.corner, run.supply, run.freq_mhz)
    typical = next(entry for entry in chosen if entry.corner == "tt").at(1.2)
    assert WINDOW_TT[0] <= typical.freq_mhz <= WINDOW_TT[1]


@pytest.mark.ngspice
def test_frequency_and_supply_against_hand_estimate(chosen):
    # t_d = C_node * V_trip / I_starve with the design file's node estimate,
    # and the supply as five nodes swung once a period plus the bias branches
    stage = netlist.load_design(DESIGN)["sizing"]["ring_stage"]
    current = stage["starve_current_ua"] * 1e-6
    node = (CMIM_FF * stage["timing_cap"]["w"] * stage["timing_cap"]["l"]
            + stage["device_ff"]) * 1e-15
    delay = node * stage["vtrip_fraction"] * 1.2 / current
    estimate = 1 / (10 * delay) / 1e6

    typical = next(entry for entry in chosen if entry.corner == "tt").at(1.2)
    assert typical.freq_mhz == pytest.approx(estimate, rel=0.25)

    # I_ref and its pmos mirror, then the loop's two branches, its copy into
    # the diode and the bias_ok copy at about 1.6 uA each
    ring = 5 * node * 1.2 * typical.freq_mhz * 1e6
    bias = 2 * current + 4 * 1.6e-6
    assert typical.supply_ua == pytest.approx((ring + bias) * 1e6, rel=0.25)
