# ==========================================================================
# test_measure.py   threshold crossings, delay criteria and held levels
# ==========================================================================

import numpy
import pytest

from erdiv.characterise.measure import MeasureError, charge, criteria, crossing, worst_deviation

VDD    = 1.2
TIME   = numpy.linspace(0.0, 9e-9, 9001)
TIGHT  = 1e-15

# one Domino cycle, corners as (ns, fraction of VDD)
CLOCK  = [(0.0, 0.0), (1.0, 0.0), (1.1, 1.0), (3.0, 1.0), (3.1, 0.0)]
NODE   = [(0.0, 1.0), (1.1, 1.0), (1.5, 0.0), (3.1, 0.0), (3.3, 1.0)]
OUTPUT = [(0.0, 0.0), (1.2, 0.0), (1.6, 1.0), (3.2, 1.0), (3.7, 0.0)]

# clock 50% at 1.05 ns rising and 3.05 ns falling
HAND   = {
    "nod_e": 1.46e-9 - 1.05e-9,
    "out_e": 1.56e-9 - 1.05e-9,
    "nod_p": 3.28e-9 - 3.05e-9,
    "out_p": 3.65e-9 - 3.05e-9,
}


def wave(corners, vdd=VDD):
    times = [t * 1e-9 for t, _ in corners] + [TIME[-1]]
    values = [v * vdd for _, v in corners] + [corners[-1][1] * vdd]
    return numpy.interp(TIME, times, values)


def swing(corners, old, new):
    """The same corners with every level `old` moved to `new`."""
    return [(t, new if v == old else v) for t, v in corners]


# ==========================================================================
# Crossings
# ==========================================================================

def test_crossing_rising():
    time = [0.0, 1e-9, 2e-9]
    assert crossing(time, [0.0, 1.0, 1.0], 0.25, "rise") == pytest.approx(0.25e-9, abs=TIGHT)


def test_crossing_falling():
    time = [0.0, 1e-9, 2e-9]
    assert crossing(time, [1.0, 1.0, 0.0], 0.25, "fall") == pytest.approx(1.75e-9, abs=TIGHT)


def test_crossing_after_skips_earlier_edge():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert crossing(time, values, 0.5, "rise") == pytest.approx(0.5e-9, abs=TIGHT)
    assert crossing(time, values, 0.5, "rise", after=1e-9) == pytest.approx(2.5e-9, abs=TIGHT)


@pytest.mark.parametrize("values, edge", [
    ([0.0, 1.0, 1.0], "fall"),
    ([1.0, 0.0, 0.0], "rise"),
], ids=["rising-asked-fall", "falling-asked-rise"])
def test_crossing_swapped_edge_raises(values, edge):
    with pytest.raises(MeasureError):
        crossing([0.0, 1e-9, 2e-9], values, 0.5, edge)


def test_crossing_unknown_edge_raises():
    with pytest.raises(MeasureError, match="edge"):
        crossing([0.0, 1e-9, 2e-9], [0.0, 1.0, 1.0], 0.5, "up")


# ==========================================================================
# Delay criteria
# ==========================================================================

def test_criteria_hand_values():
    found = criteria(TIME, wave(CLOCK), wave(NODE), wave(OUTPUT), VDD)
    assert set(found) == set(HAND)
    for name, value in HAND.items():
        assert found[name] == pytest.approx(value, abs=TIGHT), name


def test_criteria_after_picks_later_cycle():
    # second cycle 4 ns later, node and output 20 ps later again
    def second(corners, lag):
        return corners + [(t + 4.0 + lag, v) for t, v in corners[1:]]

    clock, node, output = second(CLOCK, 0.0), second(NODE, 0.02), second(OUTPUT, 0.02)
    found = criteria(TIME, wave(clock), wave(node), wave(output), VDD, after=4.0e-9)
    for name, value in HAND.items():
        assert found[name] == pytest.approx(value + 20e-12, abs=TIGHT), name


# node floor 0.095: 10% reached at 1.1 + 0.4 * 0.9 / 0.905 ns
@pytest.mark.parametrize("signal, old, new, expect", [
    ("node",   0.0, 0.105, None),
    ("node",   0.0, 0.095, ("nod_e", 1.1e-9 + 0.4e-9 * 0.9 / 0.905 - 1.05e-9)),
    ("output", 1.0, 0.895, None),
    ("output", 1.0, 0.905, ("out_e", 1.2e-9 + 0.4e-9 * 0.9 / 0.905 - 1.05e-9)),
    ("clock",  1.0, 0.495, None),
], ids=["node-10.5", "node-9.5", "output-89.5", "output-90.5", "clock-49.5"])
def test_criteria_evaluation_thresholds(signal, old, new, expect):
    corners = {"clock": CLOCK, "node": NODE, "output": OUTPUT}
    corners[signal] = swing(corners[signal], old, new)
    waves = [wave(corners[name]) for name in ("clock", "node", "output")]
    if expect is None:
        with pytest.raises(MeasureError):
            criteria(TIME, *waves, VDD)
        return
    name, value = expect
    assert criteria(TIME, *waves, VDD)[name] == pytest.approx(value, abs=TIGHT)


# precharge end levels only; node 90% at 3.1 + 0.2 * 0.9 / 0.905 ns, output 10% at 3.2 + 0.5 * 0.9 / 0.905 ns
@pytest.mark.parametrize("signal, level, expect", [
    ("node",   0.895, None),
    ("node",   0.905, ("nod_p", 3.1e-9 + 0.2e-9 * 0.9 / 0.905 - 3.05e-9)),
    ("output", 0.105, None),
    ("output", 0.095, ("out_p", 3.2e-9 + 0.5e-9 * 0.9 / 0.905 - 3.05e-9)),
], ids=["node-89.5", "node-90.5", "output-10.5", "output-9.5"])
def test_criteria_precharge_thresholds(signal, level, expect):
    node, output = list(NODE), list(OUTPUT)
    if signal == "node":
        node[-1] = (3.3, level)
    else:
        output[-1] = (3.7, level)
    waves = wave(CLOCK), wave(node), wave(output)
    if expect is None:
        with pytest.raises(MeasureError):
            criteria(TIME, *waves, VDD)
        return
    name, value = expect
    assert criteria(TIME, *waves, VDD)[name] == pytest.approx(value, abs=TIGHT)


@pytest.mark.parametrize("signal", ["node", "output"])
def test_criteria_stalled_evaluation_not_taken_from_next_cycle(signal):
    """A first evaluation that stops short of its level has no delay, even if the next cycle reaches it."""
    def two(corners, stall=None):
        first = corners if stall is None else swing(corners, *stall)
        return first + [(t + 4.0, v) for t, v in corners[1:]]

    node = two(NODE, (0.0, 0.105) if signal == "node" else None)
    output = two(OUTPUT, (1.0, 0.895) if signal == "output" else None)
    with pytest.raises(MeasureError):
        criteria(TIME, wave(two(CLOCK)), wave(node), wave(output), VDD)


# ==========================================================================
# Charge
# ==========================================================================

def test_charge_constant_source():
    time = numpy.linspace(0.0, 2e-9, 21)
    current = numpy.full_like(time, -1e-3)
    assert charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-9)


def test_charge_ramp_between_samples():
    # 0 to -2 mA over 2 ns, so 0.5 to 1.5 ns carries 1 pC
    time = numpy.array([0.0, 2e-9])
    assert charge(time, [0.0, -2e-3], 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (-0.1e-9, 1.0e-9),
    (1.0e-9, 2.1e-9),
    (1.5e-9, 0.5e-9),
], ids=["before-run", "after-run", "reversed"])
def test_charge_window_outside_run_raises(start, stop):
    time = numpy.linspace(0.0, 2e-9, 21)
    with pytest.raises(MeasureError):
        charge(time, numpy.full_like(time, -1e-3), start, stop)


# ==========================================================================
# Worst deviation
# ==========================================================================

HELD_TIME = numpy.array([0.0, 1e-9, 2e-9, 3e-9])


def held(peak):
    return numpy.array([0.5, 0.0, peak, 0.0])


@pytest.mark.parametrize("order", ["small-first", "large-first"])
@pytest.mark.parametrize("larger", ["xa", "xb"])
def test_worst_deviation_picks_larger(larger, order):
    smaller = "xb" if larger == "xa" else "xa"
    peaks = {larger: 0.08, smaller: 0.05}
    names = [smaller, larger] if order == "small-first" else [larger, smaller]
    outputs = {name: held(peaks[name]) for name in names}
    rails = {name: 0.0 for name in reversed(names)}
    name, deviation = worst_deviation(HELD_TIME, outputs, rails, 0.5e-9)
    assert name == larger
    assert deviation == pytest.approx(0.08, abs=1e-12)


def test_worst_deviation_counts_both_directions():
    outputs = {"xa": held(0.05), "xb": held(-0.09)}
    assert worst_deviation(HELD_TIME, outputs, {"xa": 0.0, "xb": 0.0}, 0.5e-9) == ("xb", pytest.approx(0.09))


def test_worst_deviation_ignores_before_start():
    outputs = {"xa": held(0.05), "xb": held(0.02)}
    assert worst_deviation(HELD_TIME, outputs, {"xa": 0.0, "xb": 0.0}, 0.5e-9)[0] == "xa"
    assert worst_deviation(HELD_TIME, outputs, {"xa": 0.0, "xb": 0.0}, 0.0) == ("xa", pytest.approx(0.5))


def test_worst_deviation_no_outputs_raises():
    with pytest.raises(MeasureError):
        worst_deviation(HELD_TIME, {}, {"xa": 0.0}, 0.5e-9)


def test_worst_deviation_missing_rail_raises():
    with pytest.raises(MeasureError, match="xb"):
        worst_deviation(HELD_TIME, {"xa": held(0.05), "xb": held(0.02)}, {"xa": 0.0}, 0.5e-9)


def test_worst_deviation_nothing_after_start_raises():
    with pytest.raises(MeasureError):
        worst_deviation(HELD_TIME, {"xa": held(0.05)}, {"xa": 0.0}, 4e-9)
