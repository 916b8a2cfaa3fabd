# ==========================================================================
# test_divider.py   divider bench verdict, rate search and Liberty limit
# ==========================================================================

import argparse
import math
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import divider, liberty, spice

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "divider"
EXTRACT = ROOT / "build" / "extracted"
CELL    = "erdiv_tspc_div2_1"
VDD     = 1.2
PERIOD  = 1e-9
CYCLES  = 4
DELAY   = 0.2e-9       # clock to output
RAMP    = 0.05e-9      # clock and output edges
STEP    = 5e-12


# ==========================================================================
# Waveforms
# ==========================================================================

def waves(periods=2 * CYCLES + 3, skip=None, extra=None, low=0.0, high=VDD, period=PERIOD):
    """An ideal clock and an output that toggles DELAY after each rising edge.

    skip leaves out the toggle at that rising edge, and extra adds a full
    swing pulse in the period that starts at that edge.
    """
    stop = periods * period
    time = numpy.arange(0.0, stop + STEP / 2, STEP)
    rises = [period / 2 + k * period for k in range(periods)]
    clock_points = [(0.0, 0.0)]
    for at in rises:
        clock_points += [(at, 0.0), (at + RAMP, VDD), (at + period / 2, VDD), (at + period / 2 + RAMP, 0.0)]
    levels, state = [(0.0, low)], False
    for k, at in enumerate(rises):
        if k == skip:
            continue
        start = at + DELAY
        levels += [(start, high if state else low), (start + RAMP, low if state else high)]
        state = not state
        if k == extra:
            levels += [(at + 0.6 * period, high if state else low), (at + 0.6 * period + RAMP, low if state else high),
                       (at + 0.8 * period, low if state else high), (at + 0.8 * period + RAMP, high if state else low)]
    clock = numpy.interp(time, *zip(*clock_points))
    output = numpy.interp(time, *zip(*sorted(levels)))
    return time, clock, output


def verdict(time, clock, output, period=PERIOD, cycles=CYCLES):
    return divider.divides(time, clock, output, VDD, period, cycles)


# ==========================================================================
# Divide verdict
# ==========================================================================

def test_correct_division_passes():
    result = verdict(*waves())
    assert result.divides, result.reason


@pytest.mark.parametrize("skip", [2, 6, 9], ids=["first-judged", "middle", "last-judged"])
def test_one_missing_edge_fails(skip):
    result = verdict(*waves(skip=skip))
    assert not result.divides
    assert "no output edge" in result.reason


@pytest.mark.parametrize("skip", [1, 10], ids=["warm-up", "after-the-last-judged"])
def test_missing_edge_outside_the_judged_cycles_is_not_judged(skip):
    assert verdict(*waves(skip=skip)).divides


@pytest.mark.parametrize("extra", [4, 9])
def test_extra_edge_fails(extra):
    result = verdict(*waves(extra=extra))
    assert not result.divides
    assert "3 output edges" in result.reason


def test_output_stuck_low_fails():
    time, clock, _ = waves()
    result = verdict(time, clock, numpy.zeros_like(time))
    assert not result.divides and "no output edge" in result.reason


def test_output_that_never_swings_past_the_limits_fails():
    result = verdict(*waves(low=0.3 * VDD, high=0.7 * VDD))
    assert not result.divides
    assert "does not swing past 10% and 90%" in result.reason


@pytest.mark.parametrize("side, offset, passes", [
    ("low", -1e-3, True), ("low", 1e-3, False), ("high", 1e-3, True), ("high", -1e-3, False),
], ids=["low-just-inside", "low-just-outside", "high-just-inside", "high-just-outside"])
def test_swing_at_the_limit(side, offset, passes):
    levels = {"low": 0.1 * VDD + offset, "high": VDD} if side == "low" else {"low": 0.0, "high": 0.9 * VDD + offset}
    assert verdict(*waves(**levels)).divides is passes


@pytest.mark.parametrize("shift, passes", [(0.24, True), (0.26, False)], ids=["just-inside", "just-past"])
def test_output_rising_edges_two_periods_apart(shift, passes):
    """Delaying the rising edge after clock edge 6 keeps one edge per period but moves its neighbours' spacing."""
    time, clock, output = waves()
    shifted = numpy.interp(time - shift * PERIOD, time, output)
    judged_rise = PERIOD / 2 + 6 * PERIOD
    window = (time > judged_rise) & (time < judged_rise + PERIOD)
    result = verdict(time, clock, numpy.where(window, shifted, output))
    assert result.divides is passes
    if not passes:
        assert "periods apart, not 2" in result.reason


def test_too_few_cycles_fails():
    with pytest.raises(divider.DividerError, match="rising clock edges"):
        verdict(*waves(periods=2 * CYCLES))


def test_exactly_enough_cycles_passes():
    assert verdict(*waves(periods=2 * CYCLES + 1)).divides


def test_clock_of_another_period_fails():
    with pytest.raises(divider.DividerError, match="not the period"):
        verdict(*waves(), period=1.1 * PERIOD)


@pytest.mark.parametrize("damage, message", [
    ("nan", "not finite"), ("backwards", "time runs backwards"), ("short", "unequal length"),
    ("empty", "fewer than two"), ("flat", "one-dimensional"),
])
def test_garbled_waveforms_fail(damage, message):
    time, clock, output = waves()
    if damage == "nan":
        output = output.copy()
        output[100] = numpy.nan
    elif damage == "backwards":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif damage == "short":
        output = output[:-1]
    elif damage == "empty":
        time, clock, output = time[:1], clock[:1], output[:1]
    else:
        output = output.reshape(1, -1)
    with pytest.raises(divider.DividerError, match=message):
        verdict(time, clock, output)


@pytest.mark.parametrize("name, value", [("vdd", 0.0), ("period", -1e-9), ("period", float("nan"))])
def test_garbled_settings_fail(name, value):
    time, clock, output = waves()
    settings = {"vdd": VDD, "period": PERIOD}
    settings[name] = value
    with pytest.raises(divider.DividerError, match=name):
        divider.divides(time, clock, output, settings["vdd"], settings["period"], CYCLES)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_garbled_cycle_count_fails(cycles):
    with pytest.raises(divider.DividerError, match="cycles must be"):
        verdict(*waves(), cycles=cycles)


# ==========================================================================
# Rate search
# ==========================================================================

def below(limit):
    return lambda rate: rate <= limit


@pytest.mark.parametrize("limit", [3.3e9, 1.95e9])
def test_answers_in_both_orders_give_one_maximum(limit):
    answers = [(rate, rate <= limit) for rate in divider.RATES]
    assert {answer for _, answer in answers} == {True, False}
    rising = divider.search(answers, below(limit))
    falling = divider.search(list(reversed(answers)), below(limit))
    assert rising.maximum == falling.maximum
    assert rising.divides and falling.divides
    assert limit / (1 + divider.RESOLUTION) <= rising.maximum <= limit


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_listed_maximum_in_both_orders(order):
    answers = [(0.5e9, True), (1e9, True), (2e9, False), (4e9, False)][::order]
    assert divider.listed_maximum(answers) == (1e9, 2e9, False)


def test_hole_in_the_list_gives_divides_zero():
    answers = [(rate, not math.isclose(rate, 1e9) and rate <= 3e9) for rate in divider.RATES]
    found = divider.search(answers, below(0.9e9))
    assert found.hole and not found.divides
    assert 0.7e9 < found.maximum < 1e9


def test_failing_at_the_lowest_rate_gives_zero():
    found = divider.search([(rate, False) for rate in divider.RATES], below(0.0))
    assert (found.maximum, found.divides) == (0.0, False)


def test_dividing_at_every_listed_rate_fails():
    with pytest.raises(divider.DividerError, match="list must reach higher"):
        divider.search([(rate, True) for rate in divider.RATES], below(1e12))


@pytest.mark.parametrize("answers, message", [
    ([], "no listed rate"), ([(1e9, True), (1e9, False)], "listed twice"),
    ([(1e9, 1)], "not true or false"), ([(-1e9, True)], "positive"),
])
def test_garbled_answers_fail(answers, message):
    with pytest.raises(divider.DividerError, match=message):
        divider.listed_maximum(answers)


@pytest.mark.parametrize("high, count", [(1.02, 0), (1.0201, 1)], ids=["exactly-2pct", "just-past-2pct"])
def test_bisection_stops_exactly_at_two_percent(high, count):
    judged = []

    def judge(rate):
        judged.append(rate)
        return True
    low, top, steps = divider.bisect(1.0, high, judge, steps=1)
    assert len(judged) == len(steps) == count
    assert top / low <= 1.02


def test_every_listed_gap_takes_exactly_the_fixed_steps():
    for lower, upper in zip(divider.RATES[:-1], divider.RATES[1:]):
        ratio = upper / lower
        assert ratio ** (0.5 ** divider.STEPS) <= 1 + divider.RESOLUTION
        assert ratio ** (0.5 ** (divider.STEPS - 1)) > 1 + divider.RESOLUTION


def test_bisection_one_step_short_fails():
    with pytest.raises(divider.DividerError, match="more than 2% apart"):
        divider.bisect(1.0, math.sqrt(2), below(1.1), steps=divider.STEPS - 1)


def test_bisection_takes_the_failing_end_from_either_side():
    """The lowest-rate study passes the bracket with its failing end below."""
    passing, failing, judged = divider.bisect(10.0, 1.0, lambda rate: rate >= 3.0, steps=7)
    assert failing < 3.0 <= passing <= failing * 1.02
    assert len(judged) == 7


def test_rate_ratio_by_hand():
    assert divider.rate_ratio(5.0e9, 3.2e9) == pytest.approx(1.5625, rel=1e-12)


def test_rate_ratio_without_a_kit_rate_fails():
    with pytest.raises(divider.DividerError, match="kit maximum rate"):
        divider.rate_ratio(5.0e9, 0.0)


# ==========================================================================
# Energy
# ==========================================================================

def test_energy_by_hand():
    """A steady 10 uA from the supply for 1 ns is 10 fC, so 12 fJ a cycle at 1.2 V."""
    time, clock, _ = waves()
    current = numpy.full_like(time, -10e-6)
    assert divider.energy(time, clock, current, VDD, PERIOD, CYCLES) == pytest.approx(12e-15, rel=1e-9)


# ==========================================================================
# Clock slew limit from the Liberty
# ==========================================================================

def test_max_transition_of_the_fixture():
    assert divider.max_transition(CASES / "clock_limit.lib", CELL) == pytest.approx(1.263e-9, rel=1e-12)


def test_max_transition_of_another_cell_in_the_same_file():
    assert divider.max_transition(CASES / "clock_limit.lib", "erdiv_tspc_dff_1") == pytest.approx(0.9e-9)


def test_max_transition_in_picoseconds(tmp_path):
    path = tmp_path / "ps.lib"
    text = (CASES / "clock_limit.lib").read_text()
    path.write_text(text.replace('"1ns"', '"1ps"').replace("max_transition : 1.263", "max_transition : 1263"))
    assert divider.max_transition(path, CELL) == pytest.approx(1.263e-9, rel=1e-12)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        divider.max_transition(tmp_path / "none.lib", CELL)


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError, match="cannot read it as Liberty"):
        divider.max_transition(CASES / "clock_limit_garbled.lib", CELL)


@pytest.mark.parametrize("old, new, message", [
    ("max_transition : 1.263;", "", "states no max_transition"),
    ("max_transition : 1.263", "max_transition : -1.263", "not a positive time"),
    ("cell (erdiv_tspc_div2_1)", "cell (erdiv_tspc_div4_1)", "0 cells named"),
    ("pin (CLK)", "pin (CK)", "0 pins named CLK"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit"),
    ('time_unit : "1ns";', 'time_unit : "1ns";\n  slew_lower_threshold_pct_rise : 10;', "20 to 80%"),
], ids=["no-limit", "negative", "no-cell", "no-pin", "unit", "thresholds"])
def test_liberty_without_a_usable_limit_fails(tmp_path, old, new, message):
    text = (CASES / "clock_limit.lib").read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(divider.DividerError, match=message):
        divider.max_transition(path, CELL)


def test_liberty_of_the_signoff_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    args = argparse.Namespace(liberty=None, corner=None)
    assert divider.liberty_path(args) == ROOT / "lib" / "erdiv_ss_1p08V_125C.lib"


def test_command_without_a_liberty_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code = divider.main([CELL, "--netlist", str(CASES / "tspc_ports.spice"), "--header", str(tmp_path / "h"),
                         "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_command_with_a_garbled_liberty_fails(tmp_path, capsys):
    code = divider.main([CELL, "--netlist", str(CASES / "tspc_ports.spice"), "--corner", "tt",
                         "--folder", str(tmp_path / "run"), "--liberty", str(CASES / "clock_limit_garbled.lib")])
    assert code == 1
    assert "cannot read it as Liberty" in capsys.readouterr().err


# ==========================================================================
# Dividers and deck
# ==========================================================================

def test_missing_kit_netlist_names_its_writer(tmp_path):
    with pytest.raises(divider.DividerError, match="signoff extract signoff/erdiv.toml sg13g2_dfrbp_1"):
        divider.kit(tmp_path / "sg13g2_dfrbp_1.spice")


def test_deck_has_one_clock_and_equal_loads():
    members = [divider.tspc(CELL, CASES / "tspc_ports.spice", VDD), divider.kit(CASES / "kit_ports.spice")]
    text = divider.deck(members, 2e9, divider.clock_ramp(2e9), [], "wave.txt")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert [line for line in lines if line.startswith("V")] == [
        "Vclk clk 0 pulse(0 {vdd} 2.5e-10 3.1e-11 3.1e-11 2.19e-10 5e-10)",
        "Vdd_tspc vdd_tspc 0 {vdd}", "Vdd_kit vdd_kit 0 {vdd}"]
    assert "Xtspc 0 vdd_tspc clk q_tspc erdiv_tspc_div2_1" in lines
    assert "Xkit q_kit qn_kit clk qn_kit vdd_kit vdd_kit 0 sg13g2_dfrbp_1" in lines
    assert [line for line in lines if line.startswith("Cload")] == [
        "Cload_tspc q_tspc 0 5e-15", "Cload_kit q_kit 0 5e-15"]
    assert ".ic v(xtspc.n3)=1.2" in lines


def test_clock_ramp_is_a_quarter_period_at_high_rates():
    assert divider.clock_ramp(1e9) == divider.RAMP
    assert divider.clock_ramp(10e9) == pytest.approx(25e-12)


def test_deck_rejects_a_ramp_longer_than_a_quarter_period():
    members = [divider.tspc(CELL, CASES / "tspc_ports.spice", VDD)]
    with pytest.raises(divider.DividerError, match="quarter"):
        divider.deck(members, 1e9, 0.3e-9, [], "wave.txt")


# ==========================================================================
# One ngspice run
# ==========================================================================

def test_both_dividers_divide_at_the_energy_rate(tmp_path, capsys):
    """Both extracted dividers in one deck at 1 GHz at tt, with the TSPC using less energy."""
    netlists = [EXTRACT / f"{CELL}.spice", EXTRACT / f"{divider.KIT_CELL}.spice"]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist: {', '.join(missing)} (make extract)", pytrace=False)
    tt = spice.corners()["tt"]
    bench = divider.Bench(tmp_path, spice.header(tt).rstrip("\n").split("\n"), tt.vdd)
    members = [divider.tspc(CELL, netlists[0], tt.vdd), divider.kit(netlists[1])]
    found = bench.simulate(members, divider.ENERGY_RATE, divider.clock_ramp(divider.ENERGY_RATE), "test")
    assert all(bench.judge(member, found, divider.ENERGY_RATE) for member in members)
    energies = [divider.energy(found["time"], found["v(clk)"], found[divider.supply(member)], tt.vdd,
                               1 / divider.ENERGY_RATE) for member in members]
    load_share = divider.LOAD * tt.vdd ** 2 / 2
    assert load_share < energies[0] < energies[1]
    assert bench.runs == 1
