# ==========================================================================
# test_tspc_leakage.py   leakage of the TSPC cells while their state holds
# ==========================================================================

import re
import shutil
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import decks, library, measure, plan, spice

ROOT      = Path(__file__).resolve().parents[1]
HAND_DECK = ROOT / "tests" / "cases" / "characterise" / "hand_div2_leak.sp"
EXTRACT   = ROOT / "build" / "extracted"
DIV2      = "erdiv_tspc_div2_1"
VDD       = 1.2
AGREEMENT = 0.05


# ==========================================================================
# A state must still hold its output when its leakage is read
# ==========================================================================

def held_waves(level):
    time = numpy.linspace(0.0, 2e-6, 101)
    return {"time": time, "v(q)": numpy.full(time.size, level)}


@pytest.mark.parametrize("level, held", [(0.119, True), (0.121, False)], ids=["inside", "past"])
def test_low_state_drift_limit(level, held):
    state = plan.State("!CLK&!Q", (("CLK", 0),), ())
    if held:
        library.held_output(held_waves(level), state, "Q", VDD)
    else:
        with pytest.raises(measure.MeasureError, match="drifted"):
            library.held_output(held_waves(level), state, "Q", VDD)


@pytest.mark.parametrize("level, held", [(1.081, True), (1.079, False)], ids=["inside", "past"])
def test_high_state_drift_limit(level, held):
    state = plan.State("CLK&Q", (("CLK", 0),), ())
    if held:
        library.held_output(held_waves(level), state, "Q", VDD)
    else:
        with pytest.raises(measure.MeasureError, match="drifted"):
            library.held_output(held_waves(level), state, "Q", VDD)


def test_state_without_the_output_is_not_judged():
    state = plan.State("!A&B&CLK", (("CLK", 0),), ())
    library.held_output(held_waves(0.6), state, "X", VDD)


def test_tspc_leakage_read_within_the_park():
    for cell in ("erdiv_tspc_dff_1", DIV2):
        assert plan.plan_of(cell).parked == plan.TSPC_PARKED == 2e-6
    assert plan.plan_of("erdiv_domino_and2_p5k1_1").parked == decks.HOLD_WINDOW


# ==========================================================================
# Second simulation: a separate deck against the characteriser
# ==========================================================================

def extracted(cell):
    path = EXTRACT / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no extracted netlist; run signoff extract signoff/erdiv.toml", pytrace=False)
    return path


def test_divider_start_state_leakage_agrees(tmp_path):
    netlist = extracted(DIV2)
    corner = spice.corners()["tt"]
    (tmp_path / "hand").mkdir()
    (tmp_path / "hand" / "corner.spice").write_text(spice.header(corner))
    shutil.copy(netlist, tmp_path / "hand" / "cell.spice")
    log = spice.run(tmp_path / "hand", HAND_DECK.read_text(), "hand")
    found = {}
    for name in ("leak_watts", "q_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"no {name} in the separate deck's log"
        found[name] = float(match.group(1))
    assert found["q_end"] < 0.1 * corner.vdd

    cell_plan = plan.plan_of(DIV2)
    states = [state.when for state in cell_plan.states]
    job = library.Job("leak", DIV2, "tt", "leak", str(netlist), str(tmp_path / "characterise"))
    figures = library.work(job)
    ours = figures[states.index("!CLK&!Q")]
    print(f"!CLK&!Q at tt: separate deck {found['leak_watts'] * 1e12:.2f} pW, "
          f"characteriser {ours * 1e12:.2f} pW")
    assert ours == pytest.approx(found["leak_watts"], rel=AGREEMENT)
