# ==========================================================================
# test_steady.py   steady state of a parked cell by operating point
# ==========================================================================

import math
from pathlib import Path

import numpy
import pytest

from erdiv.characterise import spice, steady

ROOT    = Path(__file__).resolve().parents[1]
EXTRACT = ROOT / "build" / "extracted"
DIV2    = "erdiv_tspc_div2_1"
VDD     = 1.2
STEADY  = 1e-9             # W


# ==========================================================================
# Settling time
# ==========================================================================

def trace(*figures):
    """Power samples 1 us apart from time zero, in shares of STEADY."""
    return numpy.arange(len(figures)) * 1e-6, numpy.array(figures) * STEADY


def test_settle_time_is_the_last_entry_into_the_band():
    time, power = trace(3.0, 1.05, 2.0, 1.5, 1.02, 0.98, 1.0)
    assert steady.settle_time(time, power, STEADY, 1e-6) == pytest.approx(3e-6)


def test_settle_time_ignores_samples_before_the_start():
    time, power = trace(3.0, 3.0, 1.0, 1.0)
    assert steady.settle_time(time, power, STEADY, 2e-6) == 0.0


def test_settle_time_of_a_trace_that_leaves_again():
    time, power = trace(3.0, 1.0, 1.0, 1.3)
    assert steady.settle_time(time, power, STEADY, 0.0) is None


@pytest.mark.parametrize("last, settled", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_settle_time_at_the_band_edge(last, settled):
    time, power = trace(3.0, 1.0, last)
    found = steady.settle_time(time, power, STEADY, 0.0)
    assert (found is not None) == settled
    if settled:
        assert found == pytest.approx(1e-6)


@pytest.mark.parametrize("figure", [0.0, -STEADY], ids=["zero", "negative"])
def test_settle_time_refuses_a_steady_figure_not_above_zero(figure):
    time, power = trace(1.0, 1.0)
    with pytest.raises(steady.SteadyError, match="positive"):
        steady.settle_time(time, power, figure, 0.0)


def test_settle_time_refuses_a_steady_figure_that_is_not_finite():
    time, power = trace(1.0, 1.0)
    with pytest.raises(steady.SteadyError, match="positive"):
        steady.settle_time(time, power, float("nan"), 0.0)


def test_settle_time_refuses_a_power_sample_that_is_not_finite():
    time, power = trace(1.0, 1.0, 1.0)
    power[1] = float("nan")
    with pytest.raises(steady.SteadyError, match="not finite"):
        steady.settle_time(time, power, STEADY, 0.0)


def test_settle_time_refuses_mismatched_arrays():
    time, power = trace(1.0, 1.0, 1.0)
    with pytest.raises(steady.SteadyError):
        steady.settle_time(time, power[:-1], STEADY, 0.0)


def test_settle_time_refuses_a_start_past_the_last_sample():
    time, power = trace(1.0, 1.0, 1.0)
    with pytest.raises(steady.SteadyError, match="no sample"):
        steady.settle_time(time, power, STEADY, 3e-6)


# ==========================================================================
# Levels held
# ==========================================================================

@pytest.mark.parametrize("volts, level, held", [
    (0.119, 0, True), (0.121, 0, False), (-0.119, 0, True), (-0.121, 0, False),
    (1.081, 1, True), (1.079, 1, False), (1.319, 1, True), (1.321, 1, False),
], ids=["low_inside", "low_past", "low_under_inside", "low_under_past",
        "high_inside", "high_past", "high_over_inside", "high_over_past"])
def test_holds_at_the_band_edge(volts, level, held):
    assert steady.holds(volts, level, VDD) == held


# ==========================================================================
# Least and greatest
# ==========================================================================

def test_least_and_greatest_in_either_order():
    entries = [("low", 1e-9), ("mid", 2e-9), ("high", 3e-9)]
    expected = (("low", 1e-9), ("high", 3e-9))
    assert steady.least_and_greatest(entries) == expected
    assert steady.least_and_greatest(reversed(entries)) == expected


def test_least_and_greatest_ties_go_to_the_first_name():
    assert steady.least_and_greatest([("b", 1.0), ("a", 1.0)]) == (("a", 1.0), ("a", 1.0))
    assert steady.least_and_greatest([("a", 1.0), ("b", 1.0)]) == (("a", 1.0), ("a", 1.0))


def test_least_and_greatest_refuses_an_empty_list():
    with pytest.raises(steady.SteadyError, match="no entry"):
        steady.least_and_greatest([])


@pytest.mark.parametrize("bad", [math.nan, math.inf], ids=["nan", "inf"])
def test_least_and_greatest_refuses_a_figure_that_is_not_finite(bad):
    with pytest.raises(steady.SteadyError, match="b has no finite"):
        steady.least_and_greatest([("a", 1.0), ("b", bad)])


# ==========================================================================
# Operating point log
# ==========================================================================

LOG = "\n".join([
    "No. of Data Rows : 1",
    "i(vvdd) = -2.574061e-08",
    "v(q) = 6.664446e-05",
    "v(xdut.n3) = 9.453582e-01",
]) + "\n"


def test_read_op_parses_every_vector():
    found = steady.read_op(LOG, ["i(vvdd)", "v(q)", "v(xdut.n3)"])
    assert found == {"i(vvdd)": -2.574061e-08, "v(q)": 6.664446e-05, "v(xdut.n3)": 0.9453582}


def test_read_op_refuses_a_missing_vector():
    with pytest.raises(steady.SteadyError, match="0 times"):
        steady.read_op(LOG, ["i(vvdd)", "v(xdut.n1)"])


def test_read_op_refuses_a_vector_printed_twice():
    with pytest.raises(steady.SteadyError, match="2 times"):
        steady.read_op(LOG + "v(q) = 1.2\n", ["v(q)"])


@pytest.mark.parametrize("text", ["1.2e-x", "nan"])
def test_read_op_refuses_a_garbled_number(text):
    with pytest.raises(steady.SteadyError):
        steady.read_op(LOG.replace("6.664446e-05", text), ["v(q)"])


# ==========================================================================
# Inner nets
# ==========================================================================

SMALL = """* two transistors
.subckt small A Y VDD VSS
X0 Y A mid VSS sg13_lv_nmos ad=0.1p pd=1u w=0.3u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.45u
+ l=0.13u
C0 mid VSS 1f
Cw1 Y side 2e-18
.ends small
"""


def written(folder, text):
    path = folder / "small.spice"
    path.write_text(text)
    return path


def test_inner_nets_leave_out_the_ports(tmp_path):
    assert steady.inner_nets(written(tmp_path, SMALL), "small") == ["mid", "side"]


def test_inner_nets_leave_out_a_subcircuit_with_parameters(tmp_path):
    text = SMALL.replace("C0 mid VSS 1f", "X2 Y mid inner sub params: w=1")
    assert steady.inner_nets(written(tmp_path, text), "small") == ["inner", "mid", "side"]


def test_inner_nets_refuse_a_missing_file(tmp_path):
    with pytest.raises(steady.SteadyError, match="no netlist"):
        steady.inner_nets(tmp_path / "none.spice", "small")


def test_inner_nets_refuse_a_netlist_without_the_cell(tmp_path):
    with pytest.raises(steady.SteadyError, match="no complete .subckt other"):
        steady.inner_nets(written(tmp_path, SMALL), "other")


def test_inner_nets_refuse_an_unknown_element(tmp_path):
    text = SMALL.replace("C0 mid VSS 1f", "K0 L0 L1 0.9")
    with pytest.raises(steady.SteadyError, match="not a device"):
        steady.inner_nets(written(tmp_path, text), "small")


def extracted(cell):
    path = EXTRACT / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: no extracted netlist; run signoff extract signoff/erdiv.toml", pytrace=False)
    return path


def test_inner_nets_of_the_divider():
    assert steady.inner_nets(extracted(DIV2), DIV2) == ["n1", "n2", "n3", "s1", "s2", "s3"]


# ==========================================================================
# Operating point runs
# ==========================================================================

PORTS = ["CLK", "Q", "VDD", "VSS"]
NETS  = {"CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}


def divider_point(folder, netlist):
    """The divider at tt with CLK low, started from n3 high and Q low."""
    corner = spice.corners()["tt"]
    header = spice.header(corner).rstrip("\n").split("\n")
    return steady.operating_point(folder, header, netlist, DIV2, PORTS, NETS, {"clk": 0.0},
                                  {"v(xdut.n3)": corner.vdd, "v(q)": 0.0}, corner.vdd,
                                  f"{DIV2} with CLK low at tt")


def test_operating_point_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError):
        divider_point(tmp_path / "op", tmp_path / "none.spice")


def test_divider_with_clock_low_draws_its_long_park_figure(tmp_path):
    watts, volts = divider_point(tmp_path / "op", extracted(DIV2))
    print(f"{DIV2} with CLK low at tt: {watts * 1e9:.2f} nW, Q at {volts['v(q)']:.3f} V")
    assert 25e-9 < watts < 35e-9
    assert volts["v(q)"] < 0.1 * VDD
