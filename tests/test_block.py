# ==========================================================================
# test_block.py   erdiv_block netlist, flow set-up and picture
# ==========================================================================

import math
import os
import re
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

from erdiv.circuits import registry

ROOT      = Path(__file__).resolve().parents[1]
BLOCK     = ROOT / "block"
NETLIST   = BLOCK / "erdiv_block.v"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_TYP   = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SLOW  = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
STEP      = 0.005           # ns past a slack in the CLKD cases
SITE      = 0.48
ROW       = 3.78
PERIOD    = 3.0
STAGES    = 10
DIV_CLOCK = 0.8           # ns, period of div_clk
CLK_SLEW  = 1.263         # ns, max_transition of the TSPC CLK pins

sys.path.insert(0, str(BLOCK))
import picture  # noqa: E402

CHAINS = {
    "domino": {"cell": "erdiv_domino_and2_p5k1_1", "prefix": "and2_stage", "output": "X",
               "input_port": "DOMINO_IN", "output_port": "DOMINO_OUT"},
    "doe":    {"cell": "erdiv_doe_nand2_p5k1_1", "prefix": "nand2_stage", "output": "Y",
               "input_port": "DOE_IN", "output_port": "DOE_OUT"},
}


# --------------------------------------------------------------------------
# netlist reader
# --------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
PIN      = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def instances(text):
    """Name to (master, {pin: net}) of every cell instance in a flat netlist."""
    body = re.sub(r"//[^\n]*", "", text)
    body = body[body.index(");") + 2:]
    found = {}
    for master, name, pins in INSTANCE.findall(body):
        if master in ("wire", "input", "output", "module"):
            continue
        found[name] = (master, dict(PIN.findall(pins)))
    return found


def phase(stage):
    return {1: 1, 2: 2, 0: 3}[stage % 3]


@pytest.fixture(scope="module")
def block():
    return instances(NETLIST.read_text())


def test_reader_finds_instances_and_pins():
    text = "module m (input a);\n    cellx u1 (.A (a), .Y (n1));\n    celly u2 (.A (n1));\nendmodule\n"
    assert instances(text) == {"u1": ("cellx", {"A": "a", "Y": "n1"}), "u2": ("celly", {"A": "n1"})}


# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------

def test_block_uses_every_row_cell(block):
    masters = {master for master, _ in block.values()}
    missing = sorted(set(registry()) - masters)
    assert not missing, f"cells not in erdiv_block: {missing}"


@pytest.mark.parametrize("kind", sorted(CHAINS))
def test_chain_stages_on_their_phases(block, kind):
    chain = CHAINS[kind]
    for stage in range(1, STAGES + 1):
        master, pins = block[f"{chain['prefix']}{stage}"]
        assert master == chain["cell"]
        assert pins["CLK"] == f"PH{phase(stage)}"
        if "CLKD" in pins:
            assert pins["CLKD"] == f"PH{phase(stage)}D"


@pytest.mark.parametrize("kind", sorted(CHAINS))
def test_chain_runs_from_input_port_to_output_port(block, kind):
    chain = CHAINS[kind]
    previous = chain["input_port"]
    for stage in range(1, STAGES + 1):
        _, pins = block[f"{chain['prefix']}{stage}"]
        assert pins["A"] == previous, f"stage {stage} A"
        previous = pins[chain["output"]]
    assert previous == chain["output_port"]


@pytest.mark.parametrize("kind", sorted(CHAINS))
def test_second_inputs_each_held_by_a_tie_cell(block, kind):
    chain = CHAINS[kind]
    drivers = {pins["L_HI"]: name for name, (master, pins) in block.items() if master == "sg13g2_tiehi"}
    for stage in range(1, STAGES + 1):
        _, pins = block[f"{chain['prefix']}{stage}"]
        assert pins["B"] in drivers, f"stage {stage} B is not tied high"
        loads = [name for name, (_, other) in block.items() if pins["B"] in other.values()]
        assert len(loads) == 2, f"net {pins['B']} has {loads}"


def test_clkd_port_only_on_doe_pins(block):
    for name, (master, pins) in block.items():
        for pin, net in pins.items():
            if re.fullmatch(r"PH\dD", net):
                assert (master, pin) == ("erdiv_doe_nand2_p5k1_1", "CLKD"), name


def test_divider_chain_wiring(block):
    divider, divider_pins = block["divider"]
    retimer, retimer_pins = block["retimer"]
    assert (divider, retimer) == ("erdiv_tspc_div2_1", "erdiv_tspc_dff_1")
    assert divider_pins["CLK"] == "DIV_CLK" and retimer_pins["CLK"] == "DIV_CLK"
    assert retimer_pins["D"] == divider_pins["Q"]
    assert retimer_pins["Q"] == "DIV_OUT"


def test_divider_nets_reach_only_the_chain(block):
    def pins_on(net):
        return {(name, pin) for name, (_, pins) in block.items() for pin, other in pins.items() if other == net}

    half_rate = block["divider"][1]["Q"]
    assert pins_on("DIV_CLK") == {("divider", "CLK"), ("retimer", "CLK")}
    assert pins_on(half_rate) == {("divider", "Q"), ("retimer", "D")}
    assert pins_on("DIV_OUT") == {("retimer", "Q")}


def test_no_two_names_differ_only_by_case():
    words = set(re.findall(r"\b[A-Za-z_]\w*\b", re.sub(r"//[^\n]*", "", NETLIST.read_text())))
    by_case = {}
    for word in words:
        by_case.setdefault(word.lower(), set()).add(word)
    clashes = {key: names for key, names in by_case.items() if len(names) > 1}
    assert not clashes


# --------------------------------------------------------------------------
# flow set-up
# --------------------------------------------------------------------------

def flow_variables(tmp_path, build, *names, settings=()):
    """Values of flow variables as the flow reads block/config.mk."""
    result = subprocess.run(
        ["make", "-s", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
         f"ERDIV_ROOT={ROOT}", f"ERDIV_BUILD={build}", *settings, *(f"print-{name}" for name in names)],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
        env={k: v for k, v in os.environ.items() if not k.startswith("MAKE")})
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    return result, values


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    build = tmp_path_factory.mktemp("views")
    shutil.copytree(ROOT / "lef", build / "lef")
    shutil.copytree(ROOT / "lib", build / "lib")
    return build


@pytest.fixture(scope="module")
def flow(tmp_path_factory, views):
    names = ("DONT_USE_CELLS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
             "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "FILL_CELLS", "NUM_CORES", "GPL_TIMING_DRIVEN",
             "DIE_AREA", "CORE_AREA", "TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES", "PLACE_PINS_ARGS",
             "MAKE_TRACKS", "PLATFORM_DIR", "SC_LEF", "PLACE_SITE")
    result, values = flow_variables(tmp_path_factory.mktemp("flow"), views, *names)
    assert result.returncode == 0, result.stderr
    return values


def test_flow_dont_use_holds_every_cell(flow):
    assert set(registry()) <= set(flow["DONT_USE_CELLS"])


def test_flow_liberty_lists(flow, views):
    assert flow["ADDITIONAL_TYP_LIBS"] == [str(views / "lib" / "erdiv_tt_1p20V_25C.lib")]
    assert flow["ADDITIONAL_SLOW_LIBS"] == [str(views / "lib" / "erdiv_ss_1p08V_125C.lib")]
    assert flow["ADDITIONAL_FAST_LIBS"] == [str(views / "lib" / "erdiv_ss_1p08V_125C.lib")]
    for corner in ("TYP", "SLOW", "FAST"):
        assert flow[f"ADDITIONAL_{corner}_LIBS"][0] in flow[f"{corner}_LIB_FILES"]


def test_flow_views_of_every_cell(flow, views):
    for cell in registry():
        assert str(views / "lef" / f"{cell}.lef") in flow["ADDITIONAL_LEFS"]
        assert str(views / "gds" / f"{cell}.gds") in flow["ADDITIONAL_GDS"]


def test_flow_fill_without_decap(flow):
    assert flow["FILL_CELLS"]
    assert not [cell for cell in flow["FILL_CELLS"] if "decap" in cell]


def test_flow_cores_and_placement(flow):
    cores = subprocess.run(["nproc"], capture_output=True, text=True).stdout.strip()
    assert flow["NUM_CORES"] == [cores]
    assert flow["GPL_TIMING_DRIVEN"] == ["0"]


def test_flow_ports_off_the_ring_sides(flow):
    assert flow["PLACE_PINS_ARGS"] == ["-exclude", "left:*", "-exclude", "right:*"]


def test_flow_refuses_build_without_lef(tmp_path):
    empty = tmp_path / "empty"
    (empty / "lef").mkdir(parents=True)
    result, _ = flow_variables(tmp_path, empty, "DONT_USE_CELLS")
    assert result.returncode != 0
    assert "no ERDIV LEF" in result.stderr


# --------------------------------------------------------------------------
# floorplan and tracks
# --------------------------------------------------------------------------

def on_grid(value, pitch):
    return math.isclose(value / pitch, round(value / pitch), abs_tol=1e-6)


@pytest.mark.parametrize("value, pitch, expected", [
    (17.76, 0.48, True), (17.765, 0.48, False), (18.90, 3.78, True), (18.895, 3.78, False)])
def test_on_grid_limits(value, pitch, expected):
    assert on_grid(value, pitch) is expected


def site_size(lef, name):
    """Width and height of a site in a LEF file, in um."""
    found = re.search(r"^\s*SITE\s+" + re.escape(name) + r"\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      Path(lef).read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"no site {name} in {lef}")
    return float(found[1]), float(found[2])


def test_site_reader_refuses_missing_site(tmp_path):
    lef = tmp_path / "nokit.lef"
    lef.write_text("SITE OtherSite\n  SIZE 0.48 BY 3.78 ;\nEND OtherSite\n")
    assert site_size(lef, "OtherSite") == (0.48, 3.78)
    with pytest.raises(ValueError, match="no site CoreSite"):
        site_size(lef, "CoreSite")


def test_platform_site_is_the_cells_site(flow):
    assert site_size(flow["SC_LEF"][0], flow["PLACE_SITE"][0]) == (SITE, ROW)


def test_die_and_core_whole_rows_and_sites(flow):
    width, height = site_size(flow["SC_LEF"][0], flow["PLACE_SITE"][0])
    x0, y0, x1, y1 = (float(value) for value in flow["CORE_AREA"])
    die = [float(value) for value in flow["DIE_AREA"]]
    assert die[0] == 0 and die[1] == 0 and die[2] > x1 and die[3] > y1
    for value in (x0, x1, die[2]):
        assert on_grid(value, width), value
    for value in (y0, y1, die[3]):
        assert on_grid(value, height), value


def test_flow_routes_on_the_platform_tracks(flow):
    assert "MAKE_TRACKS" in flow and flow["MAKE_TRACKS"] == []
    assert (Path(flow["PLATFORM_DIR"][0]) / "make_tracks.tcl").is_file()


def test_flow_reader_sees_make_tracks_when_set(tmp_path, views):
    result, values = flow_variables(tmp_path, views, "MAKE_TRACKS", settings=["MAKE_TRACKS=custom_tracks.tcl"])
    assert result.returncode == 0, result.stderr
    assert values["MAKE_TRACKS"] == ["custom_tracks.tcl"]


# --------------------------------------------------------------------------
# constraints
# --------------------------------------------------------------------------

def run_sta(script, kit, erdiv, body):
    """OpenSTA on erdiv_block with its constraints, then the given commands."""
    script.write_text(
        f"read_liberty {kit}\n"
        f"read_liberty {ROOT / 'lib' / erdiv}\n"
        f"read_verilog {NETLIST}\n"
        "link_design erdiv_block\n"
        f"read_sdc {BLOCK / 'constraint.sdc'}\n"
        f"{body}\n")
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)


def clock_waveforms(tmp_path):
    result = run_sta(tmp_path / "clocks.tcl", KIT_TYP, "erdiv_tt_1p20V_25C.lib",
                     "foreach clock [all_clocks] {\n"
                     "    puts \"clock [get_name $clock] [get_property $clock period] "
                     "[get_full_name [get_property $clock sources]] [$clock waveform]\"\n"
                     "}")
    waveforms = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["clock"]:
            name, period, source, *edges = words[1:]
            waveforms[name] = (float(period), source, [float(edge) * 1e9 for edge in edges])
    return result, waveforms


def test_phases_and_delayed_clocks(tmp_path):
    result, waveforms = clock_waveforms(tmp_path)
    assert set(waveforms) == {"ph1", "ph2", "ph3", "ph1d", "ph2d", "ph3d", "div_clk"}, result.stdout + result.stderr
    for number in (1, 2, 3):
        period, source, (rise, fall) = waveforms[f"ph{number}"]
        assert (period, source) == (PERIOD, f"PH{number}")
        assert rise == pytest.approx((number - 1) * PERIOD / 3)
        assert fall - rise == pytest.approx(PERIOD / 2)
        _, source, (delayed_rise, delayed_fall) = waveforms[f"ph{number}d"]
        assert source == f"PH{number}D"
        assert rise < delayed_rise < fall
        assert delayed_fall == pytest.approx(fall)


def test_divider_clock(tmp_path):
    result, waveforms = clock_waveforms(tmp_path)
    assert "div_clk" in waveforms, result.stdout + result.stderr
    period, source, edges = waveforms["div_clk"]
    assert (period, source) == (DIV_CLOCK, "DIV_CLK")
    assert edges == pytest.approx([0.0, DIV_CLOCK / 2])


# --------------------------------------------------------------------------
# retimer against the divider
# --------------------------------------------------------------------------

END_LINE = re.compile(r"^(\S+) \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)")


def endpoint_slack(report, pin):
    """Slack of one endpoint in a report_checks -format end listing, in ns."""
    for line in report.splitlines():
        found = END_LINE.match(line)
        if found and found[1] == pin:
            return float(found[4])
    raise ValueError(f"no slack of {pin} in the timing report")


def retimer_checks(tmp_path, kit, erdiv, body=""):
    """Setup and hold slack at the retimer's D, setup slack at DIV_OUT and the CLK pins' slew, in ns."""
    result = run_sta(tmp_path / "retimer.tcl", kit, erdiv,
                     f"{body}\n"
                     "puts \"edge setup\"\n"
                     "report_checks -to retimer/D -format end -digits 4\n"
                     "puts \"edge hold\"\n"
                     "report_checks -path_delay min -to retimer/D -format end -digits 4\n"
                     "puts \"edge output\"\n"
                     "report_checks -to DIV_OUT -format end -digits 4\n"
                     "foreach pin {divider/CLK retimer/CLK} {\n"
                     "    puts \"slew $pin [get_property [get_pins $pin] slew_max]\"\n"
                     "}")
    assert result.returncode == 0, result.stderr
    setup, _, rest = result.stdout.partition("edge hold")
    hold, _, output = rest.partition("edge output")
    slews = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["slew"]:
            slews[words[1]] = float(words[2])
    return {"setup": endpoint_slack(setup, "retimer/D"), "hold": endpoint_slack(hold, "retimer/D"),
            "output": endpoint_slack(output, "DIV_OUT"), "slews": slews}


@pytest.fixture(scope="module")
def retimer_ss(tmp_path_factory):
    return retimer_checks(tmp_path_factory.mktemp("retimer"), KIT_SLOW, "erdiv_ss_1p08V_125C.lib")


def test_retimer_setup_met_at_ss(retimer_ss):
    assert 0 < retimer_ss["setup"] < DIV_CLOCK
    assert 0 < retimer_ss["output"] < DIV_CLOCK


@pytest.mark.parametrize("kit, erdiv", [(KIT_TYP, "erdiv_tt_1p20V_25C.lib"), (KIT_SLOW, "erdiv_ss_1p08V_125C.lib")])
def test_retimer_hold_met(tmp_path, kit, erdiv):
    assert retimer_checks(tmp_path, kit, erdiv)["hold"] > 0


@pytest.mark.parametrize("past, fails", [(-STEP, False), (STEP, True)])
def test_retimer_setup_caught_just_past_slack(tmp_path, retimer_ss, past, fails):
    uncertainty = f"set_clock_uncertainty -setup {retimer_ss['setup'] + past:.4f} [get_clocks div_clk]"
    slack = retimer_checks(tmp_path, KIT_SLOW, "erdiv_ss_1p08V_125C.lib", uncertainty)["setup"]
    assert (slack < 0) is fails


def pin_max_transition(liberty, cell, pin):
    text = liberty.read_text()
    if f"cell ({cell})" not in text:
        raise ValueError(f"no cell {cell} in {liberty.name}")
    body = text[text.index(f"cell ({cell})"):]
    found = re.search(r"pin \(" + pin + r"\) \{[^}]*?max_transition : ([\d.]+);", body)
    if not found:
        raise ValueError(f"no max_transition on {cell}/{pin} in {liberty.name}")
    return float(found[1])


@pytest.mark.parametrize("cell", ["erdiv_tspc_div2_1", "erdiv_tspc_dff_1"])
def test_div_clk_slew_within_clk_limit(retimer_ss, cell):
    limit = pin_max_transition(ROOT / "lib" / "erdiv_ss_1p08V_125C.lib", cell, "CLK")
    assert limit == pytest.approx(CLK_SLEW)
    instance = {"erdiv_tspc_div2_1": "divider", "erdiv_tspc_dff_1": "retimer"}[cell]
    assert 0 < retimer_ss["slews"][f"{instance}/CLK"] < limit


def test_endpoint_reader_refuses_missing_or_garbled_line():
    report = ("retimer/D (erdiv_tspc_dff_1)    0.4618    0.1876    0.2742 (MET)\n"
              "DIV_OUT (out)                     0.5000    0.3100    0.1900 (MET)\n")
    assert endpoint_slack(report, "retimer/D") == pytest.approx(0.2742)
    assert endpoint_slack(report, "DIV_OUT") == pytest.approx(0.1900)
    with pytest.raises(ValueError, match="no slack of retimer/D"):
        endpoint_slack("retimer/D (erdiv_tspc_dff_1)    0.4618    0.1876    (MET)", "retimer/D")
    with pytest.raises(ValueError, match="no slack of retimer/D"):
        endpoint_slack("", "retimer/D")


def test_max_transition_reader_refuses_missing_cell(tmp_path):
    liberty = tmp_path / "nokit.lib"
    liberty.write_text("library (nokit) {\n  cell (other) {\n  }\n}\n")
    with pytest.raises(ValueError, match="no cell erdiv_tspc_dff_1"):
        pin_max_transition(liberty, "erdiv_tspc_dff_1", "CLK")


# --------------------------------------------------------------------------
# CLKD against CLK
# --------------------------------------------------------------------------

CHECK_LINE = re.compile(r"^(\S+/CLKD) \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)")


def clkd_slacks(tmp_path, shift=""):
    """Fall (setup) and rise (hold) slack of every CLKD data check at ss, in ns."""
    result = run_sta(tmp_path / "clkd.tcl", KIT_SLOW, "erdiv_ss_1p08V_125C.lib",
                     f"{shift}\n"
                     "foreach pin [get_pins */CLKD] {\n"
                     "    puts \"edge fall\"\n"
                     "    report_checks -fall_to $pin -format end -digits 4\n"
                     "    puts \"edge rise\"\n"
                     "    report_checks -path_delay min -rise_to $pin -format end -digits 4\n"
                     "}")
    assert result.returncode == 0, result.stderr
    slacks = {}
    edge = None
    for line in result.stdout.splitlines():
        if line.startswith("edge "):
            edge = line.split()[1]
            continue
        found = CHECK_LINE.match(line)
        if found:
            slacks.setdefault(found[1], {})[edge] = float(found[4])
    return result, slacks


def doe_stages(number):
    return {f"nand2_stage{stage}/CLKD" for stage in range(1, STAGES + 1) if phase(stage) == number}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    result, slacks = clkd_slacks(tmp_path_factory.mktemp("clkd"))
    assert len(slacks) == STAGES and all(len(edges) == 2 for edges in slacks.values()), result.stdout
    return slacks


def test_clkd_checks_met_as_constrained(nominal):
    for pin, edges in nominal.items():
        assert edges["fall"] > 0, pin
        assert edges["rise"] == pytest.approx(PERIOD / 4, abs=0.05), pin


@pytest.mark.parametrize("past, fails", [(-STEP, False), (STEP, True)])
def test_clkd_late_fall_caught_just_past_slack(tmp_path, nominal, past, fails):
    margin = min(nominal[pin]["fall"] for pin in doe_stages(1))
    shift = f"set_clock_latency -source -late -fall {margin + past:.4f} [get_clocks ph1d]"
    _, slacks = clkd_slacks(tmp_path, shift)
    late = {pin for pin, edges in slacks.items() if edges["fall"] < 0}
    assert late == (doe_stages(1) if fails else set())
    assert all(edges["rise"] > 0 for edges in slacks.values())


@pytest.mark.parametrize("past, fails", [(-STEP, False), (STEP, True)])
def test_clkd_early_rise_caught_just_past_slack(tmp_path, nominal, past, fails):
    margin = min(nominal[pin]["rise"] for pin in doe_stages(2))
    shift = (f"set_clock_latency -source -early -rise {-(margin + past):.4f} [get_clocks ph2d]\n"
             f"set_clock_latency -source -late -rise {-(margin + past):.4f} [get_clocks ph2d]")
    _, slacks = clkd_slacks(tmp_path, shift)
    early = {pin for pin, edges in slacks.items() if edges["rise"] < 0}
    assert early == (doe_stages(2) if fails else set())
    assert all(edges["fall"] > 0 for edges in slacks.values())


def pin_fall_capacitance(liberty, cell, pin):
    text = liberty.read_text()
    body = text[text.index(f"cell ({cell})"):]
    found = re.search(r"pin \(" + pin + r"\) \{[^}]*?fall_capacitance : ([\d.]+);", body)
    return float(found[1])


def test_clkd_fall_margin_against_hand_estimate(nominal):
    """The fall margin is sg13g2_buf_4's extra delay into CLK's larger load."""
    # sg13g2_buf_4 cell_fall at ss, input slew 0.0186 ns: 0.0917749 ns at 0.001 pF, 0.195204 at 0.0936
    resistance = (0.195204 - 0.0917749) / (0.0936 - 0.001)
    liberty = ROOT / "lib" / "erdiv_ss_1p08V_125C.lib"
    domino = pin_fall_capacitance(liberty, "erdiv_domino_and2_p5k1_1", "CLK")
    doe = pin_fall_capacitance(liberty, "erdiv_doe_nand2_p5k1_1", "CLK")
    delayed = pin_fall_capacitance(liberty, "erdiv_doe_nand2_p5k1_1", "CLKD")
    for number in (1, 2):
        stages = len(doe_stages(number))
        estimate = resistance * stages * (domino + doe - delayed)
        for pin in doe_stages(number):
            assert nominal[pin]["fall"] == pytest.approx(estimate, abs=0.002), pin


def test_clkd_report_reader_refuses_garbled_line():
    assert CHECK_LINE.match("nand2_stage1/CLKD (erdiv_doe_nand2_p5k1_1)    1.5360    1.5055    0.0305 (MET)")
    assert not CHECK_LINE.match("nand2_stage1/CLKD (erdiv_doe_nand2_p5k1_1)    1.5360    1.5055    (MET)")
    assert not CHECK_LINE.match("nand2_stage1/CLK (erdiv_doe_nand2_p5k1_1)    1.5360    1.5055    0.0305 (MET)")


# --------------------------------------------------------------------------
# Via1 sites on the block's cell pins
# --------------------------------------------------------------------------

# half sizes of the platform's Via1 pads, and Metal1 and Metal2 spacing
METAL1_PADS    = ((0.145, 0.105), (0.105, 0.145))
METAL2_PADS    = ((0.145, 0.100), (0.100, 0.145))
METAL1_SPACING = 0.18
METAL2_SPACING = 0.21


def lef_shapes(text, macro):
    """Metal1 and Metal2 rectangles of each signal pin and of the obstructions of one LEF macro."""
    if f"MACRO {macro}" not in text:
        raise ValueError(f"no macro {macro} in the LEF")
    body = text[text.index(f"MACRO {macro}"):]
    pins, obstructions, use = {}, {}, {}
    owner = layer = None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = None
        elif words[0] == "USE" and owner:
            use[owner] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            try:
                x0, y0, x1, y1 = (float(word) for word in words[1:])
            except ValueError:
                raise ValueError(f"garbled RECT in {macro}: {line.strip()}") from None
            shapes = pins.setdefault(owner, {}) if owner else obstructions
            shapes.setdefault(layer, []).append((x0, y0, x1, y1))
        elif words[:2] == ["END", macro]:
            break
    signal = {name: shapes for name, shapes in pins.items() if use.get(name) not in ("POWER", "GROUND")}
    return signal, obstructions


def spacing(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def least_spacing(shape, others):
    return min((spacing(shape, other) for other in others), default=math.inf)


def clear_sites(pins, obstructions, name):
    """Corners, edge middles and centres of a pin's rectangles where some Via1 clears other
    nets' Metal1 and Metal2. The block routes on the platform's stock tracks, which reach a
    pin off the track, so a site need not lie on a grid crossing."""
    if not pins.get(name, {}).get("Metal1"):
        raise ValueError(f"pin {name} has no Metal1")
    metal1 = obstructions.get("Metal1", []) + [shape for other, shapes in pins.items() if other != name
                                               for shape in shapes.get("Metal1", [])]
    metal2 = obstructions.get("Metal2", []) + [shape for other, shapes in pins.items() if other != name
                                               for shape in shapes.get("Metal2", [])]
    sites = []
    for x0, y0, x1, y1 in pins[name]["Metal1"]:
        for x in (x0, (x0 + x1) / 2, x1):
            for y in (y0, (y0 + y1) / 2, y1):
                x, y = round(x, 4), round(y, 4)
                lower = [(x - a, y - b, x + a, y + b) for a, b in METAL1_PADS]
                upper = [(x - a, y - b, x + a, y + b) for a, b in METAL2_PADS]
                if (any(least_spacing(pad, metal1) >= METAL1_SPACING - 1e-6 for pad in lower)
                        and any(least_spacing(pad, metal2) >= METAL2_SPACING - 1e-6 for pad in upper)):
                    sites.append((x, y))
    return sorted(set(sites))


def block_pins():
    netlist = instances(NETLIST.read_text())
    masters = sorted({master for master, _ in netlist.values() if master.startswith("erdiv_")})
    cases = []
    for master in masters:
        pins, _ = lef_shapes((ROOT / "lef" / f"{master}.lef").read_text(), master)
        for name in sorted(pins):
            cases.append(pytest.param(master, name, id=f"{master}/{name}"))
    return cases


@pytest.mark.parametrize("master, name", block_pins())
def test_block_pin_has_a_clear_via1_site(master, name):
    pins, obstructions = lef_shapes((ROOT / "lef" / f"{master}.lef").read_text(), master)
    assert clear_sites(pins, obstructions, name), f"{master}/{name} has no clear Via1 site"


def lone_pin_lef(metal1=(), metal2=()):
    """A macro with pin P over the crossing (0.96, 1.68) and the given shapes of net Q."""
    lines = ["MACRO m", "  PIN P", "    USE SIGNAL ;", "    PORT", "      LAYER Metal1 ;",
             "        RECT 0.88 1.60 1.04 1.76 ;", "    END", "  END P", "  PIN Q", "    USE SIGNAL ;",
             "    PORT"]
    for layer, shapes in (("Metal1", metal1), ("Metal2", metal2)):
        if shapes:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {x0:.4f} {y0:.4f} {x1:.4f} {y1:.4f} ;" for x0, y0, x1, y1 in shapes]
    lines += ["    END", "  END Q", "END m"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("past, clear", [(-STEP, True), (STEP, False)])
def test_metal1_neighbour_just_past_spacing(past, clear):
    edge = 0.96 - 0.105 - METAL1_SPACING + past
    pins, obstructions = lef_shapes(lone_pin_lef(metal1=[(0.20, 1.60, edge, 1.76)]), "m")
    assert ((0.96, 1.68) in clear_sites(pins, obstructions, "P")) is clear


@pytest.mark.parametrize("past, clear", [(-STEP, True), (STEP, False)])
def test_metal2_neighbour_just_past_spacing(past, clear):
    edge = 0.96 + 0.100 + METAL2_SPACING - past
    pins, obstructions = lef_shapes(lone_pin_lef(metal2=[(edge, 0.50, edge + 0.20, 3.00)]), "m")
    assert ((0.96, 1.68) in clear_sites(pins, obstructions, "P")) is clear


@pytest.mark.parametrize("order", [1, -1])
def test_least_spacing_takes_the_nearest_in_either_order(order):
    near, far = (0.0, 0.0, 1.0, 1.0), (0.0, 0.0, 0.5, 1.0)
    shapes = [near, far][::order]
    assert least_spacing((1.2, 0.0, 1.5, 1.0), shapes) == pytest.approx(0.2)


def test_lef_reader_refuses_garbled_or_missing_input():
    with pytest.raises(ValueError, match="garbled RECT"):
        lef_shapes(lone_pin_lef().replace("RECT 0.88 1.60 1.04 1.76", "RECT 0.88 1.60 1.04"), "m")
    with pytest.raises(ValueError, match="no macro nokit_cell"):
        lef_shapes(lone_pin_lef(), "nokit_cell")
    pins, obstructions = lef_shapes(lone_pin_lef(), "m")
    with pytest.raises(ValueError, match="pin Q has no Metal1"):
        clear_sites(pins, obstructions, "Q")


# --------------------------------------------------------------------------
# picture
# --------------------------------------------------------------------------

def tiny_png():
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    chunks = b""
    for kind, body in ((b"IHDR", header), (b"IDAT", zlib.compress(b"\0\0")), (b"IEND", b"")):
        crc = zlib.crc32(kind + body) & 0xFFFFFFFF
        chunks += struct.pack(">I", len(body)) + kind + body + struct.pack(">I", crc)
    return picture.SIGNATURE + chunks


def test_text_chunk_round_trip():
    png = picture.with_text(tiny_png(), "Comment", "generated by block/picture.py")
    assert picture.texts(png) == {"Comment": "generated by block/picture.py"}
    assert png[12:16] == b"IHDR"
    assert png.endswith(tiny_png()[-12:])


def test_text_chunk_refuses_other_data():
    with pytest.raises(ValueError):
        picture.with_text(b"GIF89a" + bytes(40), "Comment", "x")
    with pytest.raises(ValueError):
        picture.with_text(picture.SIGNATURE + bytes(20), "Comment", "x")


def test_picture_missing_gds_fails(tmp_path, capsys):
    layers = tmp_path / "layers.lyp"
    layers.write_text("<layer-properties/>")
    assert picture.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png"), "--layers", str(layers)]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_picture_size_just_under_limit_fails(tmp_path):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"")
    assert picture.main([str(gds), str(tmp_path / "out.png"), "--layers", str(gds), "--size", "15"]) == 1


def test_picture_of_a_small_layout(tmp_path):
    import gdstk

    library = gdstk.Library()
    top = library.new_cell("top")
    top.add(gdstk.rectangle((0, 0), (2, 1), layer=8, datatype=0))
    library.write_gds(tmp_path / "top.gds")
    layers = FLOW_HOME / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    out = tmp_path / "top.png"
    assert picture.main([str(tmp_path / "top.gds"), str(out), "--layers", str(layers), "--size", "16"]) == 0
    data = out.read_bytes()
    assert data.startswith(picture.SIGNATURE)
    assert picture.texts(data)["Comment"].startswith("generated by block/picture.py")
