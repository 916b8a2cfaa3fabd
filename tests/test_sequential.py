# ==========================================================================
# test_sequential.py   setup, hold and pulse width searches of TSPC cells
# ==========================================================================

import numpy
import pytest

from erdiv.characterise import decks, library, liberty, measure, plan, sequential

DFF      = "erdiv_tspc_dff_1"
DIV2     = "erdiv_tspc_div2_1"
VDD      = 1.2
TIGHT    = 1e-15


def crossing(points, share=0.5, after=0.0):
    """First time a PWL list of (time, level) passes `share` after `after`."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= share <= max(v0, v1):
            time = t0 + (share - v0) * (t1 - t0) / (v1 - v0)
            if time > after:
                return time
    raise AssertionError(f"no crossing of {share} in {points}")


def last_crossing(points, share=0.5):
    found = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= share <= max(v0, v1):
            found = t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    return found


# ==========================================================================
# Plans
# ==========================================================================

def test_dff_plan_checks_and_limits():
    cell_plan = plan.plan_of(DFF)
    assert [(c.kind, c.pin, c.edge) for c in cell_plan.checks] == [
        ("setup", "D", "rise"), ("setup", "D", "fall"), ("hold", "D", "rise"), ("hold", "D", "fall"),
        ("high", "CLK", "rise"), ("high", "CLK", "fall"), ("low", "CLK", "rise"), ("low", "CLK", "fall")]
    assert cell_plan.limits == {"D": max(plan.DATA_SLEWS), "CLK": plan.TSPC_CLOCK_LIMIT}
    assert max(cell_plan.slews) == plan.TSPC_CLOCK_LIMIT == max(plan.CLOCK_SLEWS)
    assert cell_plan.flop == {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}


def test_div2_plan_starts_from_n3_high():
    cell_plan = plan.plan_of(DIV2)
    assert cell_plan.initial == (("n3", 1),)
    assert cell_plan.flop["next_state"] == "IQN"
    assert {c.kind for c in cell_plan.checks} == {"high", "low"}


@pytest.mark.parametrize("cell", [DFF, DIV2])
def test_clock_arc_runs_show_each_edge_once(cell):
    arc = plan.plan_of(cell).arcs[0]
    assert arc.split and arc.sense == "non_unate"
    shown = sorted(event.edge for run in arc.runs for event in run.events if event.output)
    assert shown == ["fall", "rise"]


def test_dff_leakage_states_reach_every_level():
    cell_plan = plan.plan_of(DFF)
    assert len({state.when for state in cell_plan.states}) == 8
    for state in cell_plan.states:
        levels = dict(state.start)
        stored = None
        for event in state.lead:
            levels[event.pin] = event.level
            if event.pin == "CLK" and event.level == 1:
                stored = levels["D"]
        expect = {part.lstrip("!"): 0 if part.startswith("!") else 1 for part in state.when.split("&")}
        assert (levels["CLK"], levels["D"], stored) == (expect["CLK"], expect["D"], expect["Q"]), state.when


# ==========================================================================
# Trials: edges where the offset puts them
# ==========================================================================

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [-0.2e-9, 0.0, 0.15e-9])
def test_setup_trial_puts_data_offset_before_clock(edge, offset):
    cell_plan = plan.plan_of(DFF)
    check = plan.Check("setup", "D", edge)
    point = sequential.Point(0.51636, 0.2)
    line, target, capture = sequential.trial(cell_plan, check, point, offset, 1.0)
    clock = last_crossing(line.sources["CLK"])
    data = last_crossing(line.sources["D"])
    assert clock - data == pytest.approx(offset, abs=TIGHT)
    assert capture == pytest.approx(clock, abs=TIGHT)
    assert target == (1 if edge == "rise" else 0)
    assert line.sources["D"][-1][1] == target
    assert line.end > max(clock, data)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_trial_moves_data_after_clock(edge):
    cell_plan = plan.plan_of(DFF)
    check = plan.Check("hold", "D", edge)
    line, target, _ = sequential.trial(cell_plan, check, sequential.Point(0.0186, 1.263), 0.1e-9, 1.5)
    assert last_crossing(line.sources["D"]) - last_crossing(line.sources["CLK"]) == pytest.approx(0.1e-9, abs=TIGHT)
    # the data edge under test has the check's sense, and Q must keep the level before it
    assert line.sources["D"][-1][1] == (1 if edge == "rise" else 0)
    assert target == 1 - line.sources["D"][-1][1]


def test_setup_trial_slews_of_the_point():
    cell_plan = plan.plan_of(DFF)
    line, _, _ = sequential.trial(cell_plan, plan.Check("setup", "D", "rise"), sequential.Point(2.5074, 0.2), 0.0, 1.0)
    data = line.sources["D"][-2:]
    clock = line.sources["CLK"][-2:]
    assert data[1][0] - data[0][0] == pytest.approx(decks.ramp(2.5074e-9), abs=TIGHT)
    assert clock[1][0] - clock[0][0] == pytest.approx(decks.ramp(0.2e-9), abs=TIGHT)


@pytest.mark.parametrize("kind, first", [("high", 0), ("low", 1)])
@pytest.mark.parametrize("cell", [DFF, DIV2])
def test_pulse_trial_width_between_crossings(cell, kind, first):
    cell_plan = plan.plan_of(cell)
    check = plan.Check(kind, "CLK", "rise")
    line, _, capture = sequential.trial(cell_plan, check, sequential.Point(0.2, 0.2), 0.3e-9, 1.0)
    clock = line.sources["CLK"]
    tail = [point for point in clock if point[0] >= clock[-4][0]]
    assert tail[0][1] == first and tail[-1][1] == first
    up = crossing(tail)
    down = crossing(tail, after=up + 1e-15)
    assert down - up == pytest.approx(0.3e-9, abs=TIGHT)
    # the rising edge takes the level in: the first of a high pulse, the second of a low one
    assert capture == pytest.approx(up if kind == "high" else down, abs=TIGHT)


def test_runt_pulse_peak_and_no_pulse():
    points = []
    sequential._pulse(points, 1e-9, 0.0, 0, 0.6e-9)
    assert max(level for _, level in points) == pytest.approx(0.5)
    ramp = decks.ramp(0.6e-9)
    points = []
    sequential._pulse(points, 1e-9, -ramp / 2, 0, 0.6e-9)
    assert max(level for _, level in points) == pytest.approx(0.25)
    points = []
    sequential._pulse(points, 1e-9, -ramp, 0, 0.6e-9)
    assert points == []


@pytest.mark.parametrize("kind, edge, rises", [("high", "rise", 0), ("high", "fall", 1),
                                               ("low", "rise", 2), ("low", "fall", 1)])
def test_divider_lead_stores_the_opposite_level(kind, edge, rises):
    cell_plan = plan.plan_of(DIV2)
    start, lead, target = sequential._leads(cell_plan, plan.Check(kind, "CLK", edge))
    assert start == {"CLK": 0}
    assert sum(1 for pin, level in lead if level == 1) == rises
    # Q starts low and toggles at each rising edge; the pulse under test toggles it once more
    assert rises % 2 == 1 - target


def test_divider_has_no_setup():
    with pytest.raises(sequential.CheckError, match="data pin"):
        sequential._leads(plan.plan_of(DIV2), plan.Check("setup", "D", "rise"))


# ==========================================================================
# Verdict
# ==========================================================================

def level_waves(level, end=2e-9):
    time = numpy.linspace(0.0, end, 201)
    return {"time": time, "v(q)": numpy.full(time.size, level)}


@pytest.mark.parametrize("level, target, expect", [
    (0.119, 0, True), (0.121, 0, False), (1.081, 1, True), (1.079, 1, False)])
def test_passes_just_inside_and_outside_ten_percent(level, target, expect):
    assert sequential.passes(level_waves(level), "Q", target, 2e-9, VDD) is expect


def edge_waves(cross, target=1, end=3e-9):
    """Q moving from the other rail to the target with its 50% crossing at `cross`."""
    time = numpy.linspace(0.0, end, 3001)
    start, stop = (0.0, VDD) if target else (VDD, 0.0)
    values = numpy.interp(time, [cross - 50e-12, cross + 50e-12], [start, stop])
    return {"time": time, "v(q)": values}


@pytest.mark.parametrize("target", [1, 0])
def test_capture_delay_hand_value(target):
    waves = edge_waves(1.3e-9, target)
    assert sequential.capture_delay(waves, "Q", target, 1.1e-9, VDD) == pytest.approx(0.2e-9, abs=2e-12)


def test_capture_delay_wrong_sense_or_before_edge_is_none():
    waves = edge_waves(1.3e-9, 1)
    assert sequential.capture_delay(waves, "Q", 0, 1.1e-9, VDD) is None
    assert sequential.capture_delay(waves, "Q", 1, 1.5e-9, VDD) is None


def test_capture_delay_takes_the_last_crossing_of_a_glitch():
    time = numpy.linspace(0.0, 3e-9, 3001)
    values = numpy.interp(time, [1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9, 1.6e-9, 1.7e-9], [0, VDD, VDD, 0, 0, VDD])
    found = sequential.capture_delay({"time": time, "v(q)": values}, "Q", 1, 0.9e-9, VDD)
    assert found == pytest.approx(0.75e-9, abs=2e-12)


@pytest.mark.parametrize("delay, expect", [(109.9e-12, True), (110.1e-12, False)], ids=["inside", "past"])
def test_judge_push_out_limit(delay, expect):
    assert sequential.PUSH_OUT == 0.1
    assert sequential.judge(True, delay, 100e-12) is expect


def test_judge_needs_level_and_crossing():
    assert sequential.judge(True, 80e-12, None) is True
    assert sequential.judge(False, 80e-12, 100e-12) is False
    assert sequential.judge(True, None, 100e-12) is False


def node_waves(levels):
    time = numpy.linspace(0.0, 2e-9, 201)
    return {"time": time, **{decks.inner(net): numpy.full(time.size, level) for net, level in levels.items()}}


@pytest.mark.parametrize("level, settled", [(0.299, True), (0.301, False), (0.901, True), (0.899, False)],
                         ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_nodes_settled_limit(level, settled):
    assert sequential.NODE_SHARE == 0.25
    waves = node_waves({"n1": 0.0, "n2": level, "n3": VDD})
    assert sequential.nodes_settled(waves, ("n1", "n2", "n3"), 2e-9, VDD) is settled


@pytest.mark.parametrize("order", [("n1", "n2"), ("n2", "n1")])
def test_nodes_settled_any_node_between_rails_fails(order):
    waves = node_waves({"n1": 0.6, "n2": 0.0})
    assert sequential.nodes_settled(waves, order, 2e-9, VDD) is False


def test_nodes_settled_missing_or_garbled_node_fails():
    with pytest.raises(measure.MeasureError, match="no wave of inner net n3"):
        sequential.nodes_settled(node_waves({"n1": 0.0}), ("n1", "n3"), 2e-9, VDD)
    waves = node_waves({"n1": 0.0})
    waves[decks.inner("n1")][:] = numpy.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        sequential.nodes_settled(waves, ("n1",), 2e-9, VDD)


def test_inner_nets_are_probed_in_the_deck():
    assert decks.columns(["D", "CLK"], "Q", ("n1", "n3"))[-2:] == ["v(xdut.n1)", "v(xdut.n3)"]
    line = decks.Timeline({"D": ((0.0, 0),), "CLK": ((0.0, 0),)}, (), 1e-9)
    text = decks.deck("t", [], "/dev/null", "erdiv_tspc_dff_1", ["D", "CLK", "Q", "VDD", "VSS"], ["D", "CLK"],
                      "Q", [(line, 1e-15, VDD)], ["w.txt"], nodes=("n2",), initial=(("n3", 1),))
    assert "v(xdut.n2)" in text.split("wrdata w.txt")[1].split("\n")[0]
    assert ".ic v(xdut.n3)=1.2" in text


def test_tspc_checks_see_every_stage_node():
    for cell in (DFF, DIV2):
        assert plan.plan_of(cell).nodes == ("n1", "n2", "n3")


def test_passes_run_too_short_fails():
    with pytest.raises(measure.MeasureError, match="stops"):
        sequential.passes(level_waves(0.0, end=1e-9), "Q", 0, 2e-9, VDD)


def test_passes_not_finite_fails():
    waves = level_waves(0.0)
    waves["v(q)"][-5:] = numpy.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        sequential.passes(waves, "Q", 0, 2e-9, VDD)


# ==========================================================================
# Bisection
# ==========================================================================

def threshold_verdicts(thresholds, calls):
    def verdicts(values):
        calls.append(list(values))
        return [value >= limit for value, limit in zip(values, thresholds)]
    return verdicts


@pytest.mark.parametrize("thresholds", [(0.1, 0.37), (0.37, 0.1)], ids=["rising", "falling"])
def test_bisect_finds_each_point_within_resolution(thresholds):
    calls = []
    found = sequential.bisect(2, -1.0, 1.0, threshold_verdicts(thresholds, calls), steps=9)
    resolution = 2.0 / 2 ** 9
    for value, limit in zip(found, thresholds):
        assert limit <= value <= limit + resolution
    assert len(calls) == 2 + 9


def test_bisect_runs_the_high_bound_first():
    calls = []
    sequential.bisect(2, -1.0, 1.0, threshold_verdicts((0.1, 0.37), calls), steps=3)
    assert calls[0] == [1.0, 1.0] and calls[1] == [-1.0, -1.0]


def test_bisect_takes_bounds_per_point():
    found = sequential.bisect(2, [-1.0, -0.2], 1.0, threshold_verdicts((-0.5, 0.0), []), steps=12)
    assert found[0] == pytest.approx(-0.5, abs=2.0 / 2 ** 12)
    assert found[1] == pytest.approx(0.0, abs=1.2 / 2 ** 12)


def test_bisect_low_bound_passing_fails():
    with pytest.raises(sequential.CheckError, match="point 1: passes at the low bound"):
        sequential.bisect(2, -1.0, 1.0, threshold_verdicts((0.0, -1.0), []))


def test_bisect_high_bound_failing_fails():
    with pytest.raises(sequential.CheckError, match="point 0: fails at the high bound"):
        sequential.bisect(2, -1.0, 1.0, threshold_verdicts((1.01, 0.0), []))


def test_bisect_wrong_count_fails():
    with pytest.raises(sequential.CheckError, match="1 verdicts for 2"):
        sequential.bisect(2, -1.0, 1.0, lambda values: [True])


# ==========================================================================
# Tables and Liberty groups
# ==========================================================================

def test_table_shapes():
    setup = plan.Check("setup", "D", "rise")
    assert sequential.table(setup, range(16)).shape == (4, 4)
    assert sequential.table(setup, range(16))[1, 0] == 4
    assert sequential.table(plan.Check("high", "CLK", "rise"), range(4)).shape == (4,)
    with pytest.raises(sequential.CheckError, match="15 values"):
        sequential.table(setup, range(15))


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_pulse_width_takes_the_greater_stored_level(larger):
    cell_plan = plan.plan_of(DIV2)
    small, big = numpy.full(4, 0.1e-9), numpy.full(4, 0.2e-9)
    checks = {("high", "CLK", "rise"): big if larger == "rise" else small,
              ("high", "CLK", "fall"): small if larger == "rise" else big,
              ("low", "CLK", "rise"): small, ("low", "CLK", "fall"): small}
    groups = liberty.check_timings(cell_plan, "CLK", checks)
    assert len(groups) == 1
    text = str(groups[0])
    assert "min_pulse_width" in text
    high = groups[0].get_groups("rise_constraint")[0].get_array("values")
    low = groups[0].get_groups("fall_constraint")[0].get_array("values")
    assert numpy.allclose(high, 0.2) and numpy.allclose(low, 0.1)


def test_constraint_wrong_shape_fails():
    with pytest.raises(liberty.LibertyError, match="pulse width table"):
        liberty.constraint("rise_constraint", "x_pulse", numpy.zeros(3))
    with pytest.raises(liberty.LibertyError, match="table of"):
        liberty.constraint("rise_constraint", "x_constraint", numpy.zeros((3, 4)))


def test_unknown_check_job_fails(tmp_path):
    job = library.Job("check", DFF, "tt", "setup_Q_rise", str(tmp_path / "none.spice"), str(tmp_path))
    _, found, error = library.guarded(job)
    assert found is None and "no check setup_Q_rise" in error
