# ==========================================================================
# test_hold.py   hold bench verdict, deck, command line and keeper run
# ==========================================================================

import re
from pathlib import Path

import gdstk
import numpy
import pytest

from erdiv import netlist
from erdiv.characterise import hold, keeper, measure, spice
from erdiv.circuits import registry

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "hold"
WAVES   = ROOT / "tests" / "cases" / "waves"
LIMITS  = ROOT / "signoff" / "erdiv.limits.toml"
DOMINO  = "erdiv_domino_and2_p5k1_1"
DOE     = "erdiv_doe_nand2_p5k1_1"
VDD     = 1.08
PEAK_AT = 5e-6


# ==========================================================================
# Waveforms
# ==========================================================================

def rail_level(cell, output):
    return {"VSS": 0.0, "VDD": VDD}[cell.outputs[output]]


def away(cell, output, deviation):
    """A level `deviation` from the output's rail, towards the other rail."""
    rail = rail_level(cell, output)
    return rail + deviation if rail == 0.0 else rail - deviation


def hold_waves(name, deviations, stop=None, at=PEAK_AT, level=None):
    """Clocks parked, every output on its rail but for one point at `at`.

    deviations maps each held input to its output's deviation there, and
    level, when given, puts every output on that level throughout.
    """
    cell = hold.CELLS[name]
    stop = hold.stop(cell) if stop is None else stop
    corners = {0.0, 1e-9, hold.PARK_AT, hold.judged_from(cell), 1e-6, at, 10e-6, 15e-6}
    time = numpy.array(sorted(t for t in corners if t < stop) + [stop])
    waves = {"time": time}
    for clock in cell.clocks:
        waves[f"v({clock.lower()})"] = numpy.where(time >= hold.parked(cell), VDD, 0.0)
    for held in cell.inputs:
        for output in cell.outputs:
            values = numpy.full(time.shape, rail_level(cell, output) if level is None else level)
            values[time == at] = away(cell, output, deviations[held])
            waves[f"v({hold.probe(output, held)})"] = values
    return waves


# ==========================================================================
# Verdict
# ==========================================================================

@pytest.mark.parametrize("fraction, holds", [(0.0999, True), (0.1001, False)], ids=["just-inside", "just-past"])
@pytest.mark.parametrize("name", [DOMINO, DOE])
def test_verdict_at_the_limit(name, fraction, holds):
    cell = hold.CELLS[name]
    result = hold.figures(hold_waves(name, {"A": fraction * VDD, "B": 0.02 * VDD}), cell, VDD)
    assert result["holds"] is holds
    assert result["worst"] == pytest.approx(fraction * VDD, abs=1e-12)
    assert (result["output"], result["input"]) == (list(cell.outputs)[0], "A")


@pytest.mark.parametrize("name", [DOMINO, DOE])
def test_verdict_output_on_the_other_rail_fails(name):
    """An output that sits on the other rail throughout is a full VDD away from its own."""
    cell = hold.CELLS[name]
    output = list(cell.outputs)[0]
    other = VDD if rail_level(cell, output) == 0.0 else 0.0
    result = hold.figures(hold_waves(name, {"A": 0.0, "B": 0.0}, level=other), cell, VDD)
    assert result["holds"] is False
    assert result["worst"] == pytest.approx(VDD, abs=1e-12)


@pytest.mark.parametrize("worse", ["A", "B"])
@pytest.mark.parametrize("name", [DOMINO, DOE])
def test_verdict_names_the_worse_input(name, worse):
    other = "B" if worse == "A" else "A"
    result = hold.figures(hold_waves(name, {worse: 0.07 * VDD, other: 0.03 * VDD}), hold.CELLS[name], VDD)
    assert result["input"] == worse
    assert result["worst"] == pytest.approx(0.07 * VDD, abs=1e-12)
    assert result["holds"] is True


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")], ids=["x-first", "y-first"])
@pytest.mark.parametrize("worse", ["x", "y"])
def test_verdict_two_outputs_in_both_orders(worse, order):
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    deviation = {worse: 0.05, ("y" if worse == "x" else "x"): 0.02}
    outputs = {name: numpy.array([0.0, 0.0, deviation[name], 0.0]) for name in order}
    name, found, holds = hold.verdict(time, outputs, {"x": 0.0, "y": 0.0}, 0.5e-9, 3e-9, VDD)
    assert (name, holds) == (worse, True)
    assert found == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("offset, holds", [(-1e-12, True), (1e-12, False)], ids=["just-before", "just-after"])
@pytest.mark.parametrize("name", [DOMINO, DOE])
def test_verdict_window_starts_at_its_edge(name, offset, holds):
    """A half-VDD excursion just before the judged window is precharge or settling; just after, it counts."""
    at = hold.judged_from(hold.CELLS[name]) + offset
    result = hold.figures(hold_waves(name, {"A": 0.5 * VDD, "B": 0.0}, at=at), hold.CELLS[name], VDD)
    assert result["holds"] is holds


@pytest.mark.parametrize("short", [hold.HOLD / 2, 1e-12], ids=["half-hold", "one-ps-short"])
@pytest.mark.parametrize("name", [DOMINO, DOE])
def test_verdict_run_that_stops_early_fails(name, short):
    cell = hold.CELLS[name]
    waves = hold_waves(name, {"A": 0.0, "B": 0.0}, stop=hold.stop(cell) - short)
    with pytest.raises(measure.MeasureError, match="before the 20 us hold ends"):
        hold.figures(waves, cell, VDD)


def test_verdict_stored_short_run_fails():
    """hold_domino_short.txt ends 0.1 ps before the hold does."""
    cell = hold.CELLS[DOMINO]
    waves = spice.read_waves(WAVES / "hold_domino_short.txt", hold.vectors(cell))
    with pytest.raises(measure.MeasureError):
        hold.figures(waves, cell, VDD)


@pytest.mark.parametrize("case", ["hold_domino_garbled.txt", "hold_domino_no_xb.txt", "no_such_file.txt"])
def test_damaged_or_missing_waves_fail(case):
    with pytest.raises(spice.SpiceError):
        spice.read_waves(WAVES / case, hold.vectors(hold.CELLS[DOMINO]))


# ==========================================================================
# Cells, ports and instances
# ==========================================================================

def test_unknown_cell_fails():
    with pytest.raises(hold.HoldError, match="no hold bench for cell sg13g2_and2_1"):
        hold.cell_of("sg13g2_and2_1")


def test_unknown_cell_command_fails(tmp_path, capsys):
    code = hold.main(["sg13g2_and2_1", "--netlist", str(CASES / "magic_order.spice"), "--corner", "tt",
                      "--folder", str(tmp_path)])
    assert code != 0
    assert "no hold bench" in capsys.readouterr().err


def test_instance_in_the_netlist_port_order():
    ports = hold.subckt_ports(CASES / "magic_order.spice", DOMINO)
    assert ports == ["VSS", "VDD", "A", "B", "CLK", "X"]
    cell = hold.CELLS[DOMINO]
    text = hold.deck(DOMINO, cell, Path("cell.spice"), [], ports)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == [f"Xa 0 vdd noise vdd clk x_a {DOMINO}", f"Xb 0 vdd vdd noise clk x_b {DOMINO}"]


def test_doe_instance_parks_both_clocks():
    cell = hold.CELLS[DOE]
    text = hold.deck(DOE, cell, Path("cell.spice"), [], list(cell.ports))
    assert f"Xa noise vdd clk clkd y_a vdd 0 {DOE}" in text
    clkd = re.search(r"^Vclkd\s+clkd\s+0\s+pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)", text, re.M)
    assert clkd and float(clkd.group(1)) == pytest.approx(hold.PARK_AT + hold.LAG)


def test_netlist_lacking_a_port_fails():
    ports = hold.subckt_ports(CASES / "no_clk.spice", DOMINO)
    with pytest.raises(hold.HoldError, match="lacks port CLK"):
        hold.deck(DOMINO, hold.CELLS[DOMINO], Path("cell.spice"), [], ports)


def test_netlist_without_the_cell_fails():
    with pytest.raises(hold.HoldError, match=f"no .subckt {DOE}"):
        hold.subckt_ports(CASES / "magic_order.spice", DOE)


def test_netlist_with_an_extra_port_fails():
    with pytest.raises(hold.HoldError, match="no net for port SUB"):
        hold.instance("a", DOMINO, ["A", "B", "CLK", "X", "VDD", "VSS", "SUB"],
                      {"A": "noise", "B": "vdd", "CLK": "clk", "X": "x_a", "VDD": "vdd", "VSS": "0"})


# ==========================================================================
# ngspice runs
# ==========================================================================

def test_failed_simulation_fails_and_leaves_no_old_waves(tmp_path, capsys):
    """A stale wave file in the folder must not stand in for a run that ngspice refused."""
    (tmp_path / hold.WAVES).write_text((WAVES / "hold_domino_short.txt").read_text())
    code = hold.main([DOMINO, "--netlist", str(CASES / "unknown_model.spice"), "--corner", "tt",
                      "--folder", str(tmp_path)])
    assert code != 0
    assert "hold:" in capsys.readouterr().err
    assert not (tmp_path / hold.WAVES).exists()


def test_signoff_mode_prints_figures(tmp_path, monkeypatch, capsys):
    """The DOE NAND2 schematic at tt, with the files and folder that signoff gives a command."""
    tt = spice.corners(LIMITS)["tt"]
    cells = netlist.write_spice(registry()[DOE](), tmp_path / "cells.spice")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{spice.header(tt)}")
    for name, value in (("NETLIST", cells), ("HEADER", header), ("DIR", tmp_path / "run"), ("VDD", "1.2"),
                        ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert hold.main([DOE]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert len(lines) == 3
    assert lines[0] == "holds = 1"
    assert re.fullmatch(r"worst_mv = \d+\.\d+", lines[1])
    assert "=" not in lines[2] and "Y" in lines[2]


def test_signoff_mode_supply_must_agree(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n")
    for name, value in (("NETLIST", CASES / "magic_order.spice"), ("HEADER", header), ("DIR", tmp_path),
                        ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert hold.main([DOMINO]) != 0
    assert "differs" in capsys.readouterr().err


STACK = """* stack, keeper and precharge device currents of {cell} at {corner}
{header}
Vdd   vdd  0 {{vdd}}
Vnoise na  0 {noise}
Vstack n1  0 {{vdd}}
Xa    n1 na  s1 0 {nmos} w=0.5u l=0.13u ng=1 m=3
Xb    s1 vdd s2 0 {nmos} w=0.5u l=0.13u ng=1 m=3
Xfoot s2 vdd 0  0 {nmos} w=0.5u l=0.13u ng=1 m=3
Vkeep n2   0 {{vdd-{step}}}
Xkeep n2 0   vdd vdd {pmos} w=0.15u l=0.13u ng=1 m=1
Vpre  n3   0 {{vdd-{step}}}
Xpre  n3 vdd vdd vdd {pmos} w=0.75u l=0.13u ng=1 m=1
.control
op
print i(vstack) i(vkeep) i(vpre)
quit
.endc
.end
"""


def test_node_droop_against_hand_calculation(tmp_path):
    """Node droop of the Domino AND2 at ss with A at 0.25 V and B at VDD.

    Computed: with CLK parked high and X near VSS, the keeper (W 0.15 um,
    gate at 0 V) is on and works in its linear region, and the pull-down
    stack (A at 0.25 V, B and the foot on, three chains of W 0.5 um, taken
    as one stack of three devices in parallel at each level, which the
    chains' equal inner potentials allow) draws its subthreshold current
    from the node. A DC run of the kit's models gives
    the stack current with its drain at VDD, and the keeper and precharge
    currents with their drains 10 mV below VDD. The droop is the stack
    current over the keeper's conductance (its current over 10 mV). The
    precharge device, off with 10 mV across it, adds well under 1% and is
    left out. With the stack as three chains this gave a stack current of
    about 62 nA and a keeper current of 0.80 uA at 10 mV, so a droop of
    about 0.77 mV, against 0.77 mV on the node at the end of the transient
    bench. One stack of W 1.5 um devices draws 99 nA, because the narrower
    chain devices leak less for each um of width.
    The bench runs on the schematic with the node probed.
    """
    ss = spice.corners(LIMITS)["ss"]
    step = 0.01
    schematic = (ROOT / "cells" / f"{DOMINO}.spice").read_text()
    models = set(re.findall(r"sg13_lv_[np]mos", schematic))
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}, models
    log = spice.run(tmp_path / "dc", STACK.format(cell=DOMINO, corner=ss.name, header=spice.header(ss).rstrip(),
                                                   noise=hold.NOISE, step=step, nmos="sg13_lv_nmos",
                                                   pmos="sg13_lv_pmos"), "stack")
    currents = {}
    for source in ("vstack", "vkeep", "vpre"):
        match = re.search(rf"^i\({source}\)\s*=\s*(\S+)", log, re.M)
        assert match, f"no current through {source} in the log"
        currents[source] = abs(float(match.group(1)))
    assert currents["vpre"] < 0.01 * currents["vkeep"]
    droop_hand = currents["vstack"] / (currents["vkeep"] / step)

    # the transient bench on the schematic, with the node probed
    cell = hold.CELLS[DOMINO]
    path = ROOT / "cells" / f"{DOMINO}.spice"
    probes = ["v(xa.dyn)"]
    text = hold.deck(DOMINO, cell, path, spice.header(ss).rstrip("\n").split("\n"),
                     hold.subckt_ports(path, DOMINO), probes)
    spice.run(tmp_path / "tran", text, hold.DECK)
    waves = spice.read_waves(tmp_path / "tran" / hold.WAVES, hold.vectors(cell) + probes)
    droop_bench = ss.vdd - float(waves["v(xa.dyn)"][-1])
    result = hold.figures(waves, cell, ss.vdd)

    print(f"stack {currents['vstack'] * 1e9:.1f} nA, keeper {currents['vkeep'] * 1e6:.3f} uA at {step * 1e3:.0f} mV, "
          f"precharge {currents['vpre'] * 1e12:.1f} pA")
    print(f"droop by hand {droop_hand * 1e3:.3f} mV, on the bench {droop_bench * 1e3:.3f} mV, "
          f"ratio {droop_bench / droop_hand:.3f}; X held within {result['worst'] * 1e3:.2f} mV")
    assert result["holds"] is True
    assert 0.7 < droop_bench / droop_hand < 1.4


# ==========================================================================
# Keeper command: failures of the extraction
# ==========================================================================

def test_keeper_missing_layout_exits_two(tmp_path, capsys):
    code = keeper.main([DOMINO, "--gds", str(tmp_path / "none.gds"), "--folder", str(tmp_path / "run")])
    assert code == keeper.BROKEN
    assert "no layout" in capsys.readouterr().err


def layout_with(tmp_path, name):
    library = gdstk.Library()
    top = library.new_cell(name)
    top.add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    path = tmp_path / "one.gds"
    library.write_gds(path)
    return path


@pytest.mark.parametrize("drawn, message", [("some_other_cell", "holds no cell"), (DOMINO, "no MOS device")],
                         ids=["cell-missing", "no-devices"])
def test_keeper_layout_without_the_cell_exits_two(tmp_path, capsys, drawn, message):
    gds = layout_with(tmp_path, drawn)
    code = keeper.main([DOMINO, "--gds", str(gds), "--folder", str(tmp_path / "run")])
    assert code == keeper.BROKEN
    assert message in capsys.readouterr().err
