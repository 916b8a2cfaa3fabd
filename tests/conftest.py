# ==========================================================================
# conftest.py   shared generator fixtures and listed misses
# ==========================================================================

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from erdiv import cell, devices, netlist          # noqa: E402
from erdiv.circuits import registry               # noqa: E402


# ==========================================================================
# Listed misses
# ==========================================================================

# generator faults shown by a test, run as strict expected failures
KNOWN_MISSES = [
    ("tests/test_verilog_review.py::test_short_precharge_leaves_output_unknown",
     "the Domino model precharges in zero time; a minimum CLK-low time from Liberty's "
     "pulse width is open in signoff/pending as project:review:23_model_precharge_time"),
    ("tests/test_verilog_doe.py::test_clkd_falling_one_delta_after_clk_propagates",
     "the DOE model makes Y unknown for any overlap of CLKD high and CLK low; a filter for "
     "overlaps shorter than the characterised CLKD fall lag is open in signoff/pending as "
     "project:review:22_doe_model_late_clkd"),
    ("tests/test_sizing.py::test_sizing_report_hash_matches_cell",
     "doc/sizing.rst is the sweep on the channel style with the stack as one folded device; the "
     "dense engine writes the stack as three chains, so the chosen point's schematic no longer "
     "matches; open in signoff/pending as project:sizing:rerun_dense"),
    ("tests/test_sizing.py::test_energy_against_hand_estimate",
     "on the cell drawn by the grid router the AND2 draws 31.60 fJ a cycle at tt against a hand "
     "estimate of 23.44 fJ from its node, output, load and inner-node charges (ratio 1.35, over "
     "the 1.33 bound); the missing charge is not found yet; open in signoff/pending as "
     "project:sizing:energy_estimate"),
    ("tests/test_route.py::test_enclosed_terminal_names_net[left_point_free]",
     "where the terminal that the router grows its tree from is the enclosed one, the RouteError "
     "names the first terminal still to reach, so its point is the open one; open in "
     "signoff/pending as project:route:enclosed_start_terminal"),
    ("tests/test_cell.py::test_notch_filled_once",
     "fill_notches adds the same fill again in every round while the two pieces it joins do not "
     "touch each other; the drawn union is the same; open in signoff/pending as "
     "project:route:repeated_notch_fill"),
    ("tests/test_pins.py::test_or8_case_draws_with_every_pin_clear",
     "the OR8 benchmark case draws no clean candidate on the grid router: each of the 54 "
     "placements and stretches leaves net CLK sharing grid points after 20 passes; open in "
     "signoff/pending as project:bench:or8_dense_route"),
]

MISS_REASONS = dict(KNOWN_MISSES)
listed_items = {}
listed_outcomes = {}


# pytest may take tests/ or the checkout as rootdir, so ids are rebuilt from the path
def project_id(item):
    path = Path(str(item.path)).resolve()
    try:
        relative = path.relative_to(ROOT).as_posix()
    except ValueError:
        return item.nodeid
    return "::".join([relative] + item.nodeid.split("::")[1:])


def pytest_collection_modifyitems(config, items):
    for item in items:
        key = project_id(item)
        if key in MISS_REASONS:
            item.add_marker(pytest.mark.xfail(strict=True, reason=MISS_REASONS[key]))
            listed_items[item.nodeid] = key


def pytest_runtest_logreport(report):
    key = listed_items.get(report.nodeid)
    if key is None:
        return
    if report.when != "call" and report.passed:
        return
    if report.skipped and hasattr(report, "wasxfail"):
        listed_outcomes[key] = "failed as listed"
    elif report.failed and "XPASS(strict)" in str(report.longrepr):
        listed_outcomes[key] = "passed, so the fault looks fixed; take it off the list"
    elif report.failed:
        listed_outcomes[key] = f"failed in {report.when} without the xfail mark"
    else:
        listed_outcomes[key] = report.outcome


def pytest_terminal_summary(terminalreporter):
    terminalreporter.section("listed misses")
    for key, reason in KNOWN_MISSES:
        outcome = listed_outcomes.get(key, "not run in this session")
        terminalreporter.write_line(f"{key}")
        terminalreporter.write_line(f"    {reason}")
        terminalreporter.write_line(f"    result: {outcome}")


# ==========================================================================
# Kit and generated cells
# ==========================================================================

AND2 = "erdiv_domino_and2_p5k1_1"


@pytest.fixture(scope="session")
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be read", pytrace=False)
    folder = Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        pytest.fail(f"kit folder missing: {folder}", pytrace=False)
    return folder


# kit layer numbers, read here so that a fault in the kit reader cannot hide
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
LAYERS     = (
    "prBoundary.boundary", "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Metal2.drawing", "NWell.drawing", "pSD.drawing", "Activ.drawing", "Cont.drawing",
)


@pytest.fixture(scope="session")
def kit_layers(kit_folder):
    path = kit_folder / LAYER_FILE
    table = {}
    for node in ElementTree.parse(path).getroot().iter("properties"):
        name = (node.findtext("name") or "").strip()
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", node.findtext("source") or "")
        if name in LAYERS and match:
            table[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in LAYERS if name not in table]
    if missing:
        pytest.fail(f"{path}: no layer numbers for {', '.join(missing)}", pytrace=False)
    return table


@pytest.fixture(scope="session")
def template(kit_folder):
    return devices.build_template()


@pytest.fixture(scope="session")
def layouts(template):
    return {name: cell.generate(builder(), template) for name, builder in sorted(registry().items())}


@pytest.fixture(scope="session")
def and2_layout(layouts):
    return layouts[AND2]


@pytest.fixture(scope="session")
def and2_gds(and2_layout, template, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{AND2}.gds"
    return cell.write_gds(and2_layout, template, path)


@pytest.fixture(scope="session")
def and2_schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / f"{AND2}.spice"
    return netlist.write_spice(registry()[AND2](), path)
