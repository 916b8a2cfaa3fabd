# ==========================================================================
# test_tspc_hold_long.py   hold of the TSPC flip-flop over a long CLK high
# ==========================================================================

from pathlib import Path

import numpy
import pytest

from erdiv.characterise import decks, liberty, plan, sequential, spice
from erdiv.characterise.hold import subckt_ports

ROOT     = Path(__file__).resolve().parents[1]
EXTRACT  = ROOT / "build" / "extracted"
LIBRARY  = ROOT / "lib" / "erdiv_tt_1p20V_25C.lib"
DFF      = "erdiv_tspc_dff_1"
HELD     = 20e-9           # CLK stays high this long after the trial's last edge
SHORT    = 14e-12          # the hold made this much shorter must lose Q


def committed_hold_fall():
    """The hold of D falling at the fastest slews of the committed tt Liberty, in seconds."""
    cell = liberty.read(LIBRARY).get_groups("cell", DFF)
    assert len(cell) == 1, f"{LIBRARY}: no cell {DFF}"
    data = [pin for pin in cell[0].get_groups("pin") if str(pin.args[0]) == "D"][0]
    hold = [timing for timing in data.get_groups("timing") if str(timing["timing_type"]) == "hold_rising"]
    assert len(hold) == 1
    return float(hold[0].get_groups("fall_constraint")[0].get_array("values")[0, 0]) * 1e-9


@pytest.fixture(scope="module")
def long_holds(tmp_path_factory):
    """Q and the stage nodes 20 ns after a hold trial at the table's value and just short of it."""
    netlist = EXTRACT / f"{DFF}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist; run signoff extract signoff/erdiv.toml", pytrace=False)
    corner = spice.corners()["tt"]
    cell_plan = plan.plan_of(DFF)
    check = plan.Check("hold", "D", "fall")
    point = sequential.Point(plan.DATA_SLEWS[0], plan.CLOCK_SLEWS[0])
    value = committed_hold_fall()
    offsets = (value, value - SHORT)
    trials = [sequential.trial(cell_plan, check, point, offset, 1.0) for offset in offsets]
    items = [(decks.Timeline(line.sources, line.windows, line.end + HELD), 1e-15, corner.vdd)
             for line, _, _ in trials]
    files = [f"wave{index}.txt" for index in range(len(items))]
    folder = tmp_path_factory.mktemp("hold_long")
    text = decks.deck(f"{DFF} hold of D falling held 20 ns", spice.header(corner).rstrip("\n").split("\n"),
                      netlist, DFF, subckt_ports(netlist, DFF), cell_plan.inputs, cell_plan.output, items, files,
                      step=sequential.MAX_STEP, nodes=cell_plan.nodes)
    spice.run(folder, text, "deck")
    names = decks.columns(cell_plan.inputs, cell_plan.output, cell_plan.nodes)
    found = []
    for (line, target, _), name in zip(trials, files):
        waves = spice.read_waves(folder / name, names)
        end = line.end + HELD
        found.append({"target": target, "q": float(numpy.interp(end, waves["time"], waves["v(q)"])),
                      "settled": sequential.nodes_settled(waves, cell_plan.nodes, end, corner.vdd)})
    return value, found, corner.vdd


def test_table_hold_keeps_q_while_clk_stays_high(long_holds):
    value, (at_value, _), vdd = long_holds
    print(f"hold of D falling at 18.6 ps slews, tt: {value * 1e12:.1f} ps, Q {at_value['q']:.3f} V after 20 ns")
    assert at_value["target"] == 1
    assert at_value["q"] > 0.9 * vdd
    assert at_value["settled"]


def test_hold_just_short_loses_q(long_holds):
    _, (_, short), vdd = long_holds
    assert short["q"] < 0.1 * vdd


def test_committed_hold_is_read_from_the_fall_table():
    assert -0.2e-9 < committed_hold_fall() < 0.0
