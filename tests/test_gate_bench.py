# ============================================================================
# test_gate_bench.py    clock gate bench at three corners
# ============================================================================

from pathlib import Path

import pytest

from titrate import gate_bench, sizer
from titrate.kit import find_kit

ROOT     = Path(__file__).resolve().parents[1]
SIZED    = ROOT / "designs" / "wakeup_40mhz.sized.toml"
FINE     = 20e-12
EDGE_FIT = 0.15


def run(name, supply, folder, step=gate_bench.STEP):
    design = sizer.load_sized(SIZED)
    return gate_bench.run(design, gate_bench.corner_named(name), supply, folder, find_kit(),
                          step)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    return {name: run(name, supply, tmp_path_factory.mktemp(name))
            for name, supply in gate_bench.CORNERS}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [name for name, _ in gate_bench.CORNERS])
def test_gate_rows(benches, name):
    found = benches[name]
    assert found.min_pulse_pct >= 40.0
    assert found.stop_v <= 0.1
    assert found.early_edges == 0
    assert found.ready_glitches == 0
    assert found.edge_ns <= 1.0


@pytest.mark.ngspice
def test_shortest_pulse_against_the_tap_duty(benches):
    # The tap source is high for half its period, so whole pulses are half
    # the period less the difference of the two edges
    for found in benches.values():
        assert found.min_pulse_pct == pytest.approx(50.0, abs=3.0)


@pytest.mark.ngspice
def test_edge_at_the_bench_step_against_a_fine_step(benches, tmp_path):
    # A second run at a 20 ps step, at the slow corner where the edge is slowest
    fine = run("ss_cold", 1.08, tmp_path / "fine", step=FINE)
    assert benches["ss_cold"].edge_ns == pytest.approx(fine.edge_ns, rel=EDGE_FIT)
