# ==========================================================================
# test_pin_access.py   pin access of every cell on the stock tracks
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from erdiv.circuits import registry

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "block" / "pin_access.tcl"
BUILD_LEF = ROOT / "build" / "lef"
REPORT    = ROOT / "build" / "reports" / "pin_access.txt"
CASES     = ROOT / "tests" / "cases" / "pin_access"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TRACKS    = FLOW_HOME / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
KIT_LEF   = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE      = 0.48
ACCESS    = ("on", "off", "no")
CORES     = 2
TIMEOUT   = 900             # s, one OpenROAD run


# --------------------------------------------------------------------------
# stock tracks
# --------------------------------------------------------------------------

def stock_tracks(script):
    """Options of each make_tracks call in a track script, by layer."""
    text = ('proc make_tracks {layer args} {puts "$layer $args"}\n'
            f'if {{[catch {{source {script}}} message]}} {{puts stderr $message; exit 1}}\n')
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=30)
    if result.returncode != 0:
        raise RuntimeError(f"tclsh cannot read {script}: {result.stderr.strip()}")
    tracks = {}
    for line in result.stdout.splitlines():
        layer, *words = line.split()
        tracks[layer] = {key: float(value) for key, value in zip(words[0::2], words[1::2])}
    return tracks


def track_offsets(offset, pitch, site=SITE):
    """Distances from a cell's left edge to the first track, over every site of a row, in um."""
    offset, pitch, site = (round(value * 1000) for value in (offset, pitch, site))
    count = pitch // math.gcd(pitch, site)
    return sorted({((offset - k * site) % pitch) / 1000 for k in range(count)})


@pytest.fixture(scope="module")
def metal2():
    tracks = stock_tracks(TRACKS)
    return tracks["Metal2"]["-x_offset"], tracks["Metal2"]["-x_pitch"]


def test_stock_metal2_tracks_fall_at_seven_offsets(metal2):
    assert metal2 == (0.0, 0.42)
    assert track_offsets(*metal2) == [0.0, 0.06, 0.12, 0.18, 0.24, 0.30, 0.36]


@pytest.mark.parametrize("offset, pitch, expected", [
    (0.0, 0.48, [0.0]), (0.12, 0.48, [0.12]), (0.0, 0.24, [0.0]), (0.0, 0.42, [0.06 * k for k in range(7)])])
def test_track_offsets_of_other_pitches(offset, pitch, expected):
    assert track_offsets(offset, pitch) == pytest.approx(expected)


def test_track_reader_refuses_broken_script(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 {\n")
    with pytest.raises(RuntimeError, match="tclsh cannot read"):
        stock_tracks(script)


# --------------------------------------------------------------------------
# LEF and report readers
# --------------------------------------------------------------------------

MACRO = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
PIN   = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)


def signal_pins(path):
    """Signal pins of each macro in a LEF file."""
    macros = {}
    for macro, body in MACRO.findall(Path(path).read_text()):
        pins = set()
        for pin, text in PIN.findall(body):
            use = re.search(r"^\s*USE\s+(\w+)", text, re.MULTILINE)
            if not use or use[1] not in ("POWER", "GROUND"):
                pins.add(pin)
        macros[macro] = pins
    if not macros:
        raise ValueError(f"no macro in {path}")
    return macros


def read_report(text):
    """Access of each cell's pins at each track offset, from the report of pin_access.tcl."""
    offsets, access = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if offsets is None:
            try:
                offsets = [float(word) for word in words[2:]] if words[:2] == ["cell", "pin"] else []
            except ValueError:
                offsets = []
            if not offsets:
                raise ValueError(f"unparsed report line {number}: {line}")
            continue
        if len(words) != len(offsets) + 2 or any(word not in ACCESS for word in words[2:]):
            raise ValueError(f"unparsed report line {number}: {line}")
        cell, pin = words[:2]
        if pin in access.get(cell, {}):
            raise ValueError(f"report line {number} repeats {cell}/{pin}")
        access.setdefault(cell, {})[pin] = dict(zip(offsets, words[2:]))
    if offsets is None:
        raise ValueError("report holds no table")
    return access


REPORT_TEXT = ("# comment\n"
               "cell      pin  0.000  0.060\n"
               "cell_one  A    on     off\n"
               "cell_one  B    no     on\n")


def test_report_reader():
    assert read_report(REPORT_TEXT) == {"cell_one": {"A": {0.0: "on", 0.06: "off"}, "B": {0.0: "no", 0.06: "on"}}}


@pytest.mark.parametrize("text, message", [
    (REPORT_TEXT.replace("no     on", "no"), "unparsed report line 4"),
    (REPORT_TEXT.replace("no     on", "no     maybe"), "unparsed report line 4"),
    (REPORT_TEXT.replace("0.060", "later"), "unparsed report line 2"),
    (REPORT_TEXT.replace("cell      pin", "name      pin"), "unparsed report line 2"),
    (REPORT_TEXT + "cell_one  A    on     on\n", "repeats cell_one/A"),
    ("# comment only\n", "no table")])
def test_report_reader_refuses_garbled_report(text, message):
    with pytest.raises(ValueError, match=message):
        read_report(text)


def test_lef_reader_keeps_signal_pins_only():
    assert signal_pins(CASES / "clear.lef") == {"case_clear": {"A"}}


def test_lef_reader_refuses_file_without_macro(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="no macro"):
        signal_pins(path)


# --------------------------------------------------------------------------
# OpenROAD runs
# --------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit_lef(kit_folder):
    path = kit_folder / KIT_LEF
    if not path.is_file():
        pytest.fail(f"kit LEF missing: {path}", pytrace=False)
    return path


def run_pin_access(lefs, report, kit_lef, tracks=None):
    """Report text of block/pin_access.tcl on the given cell LEFs."""
    if not shutil.which("openroad"):
        raise RuntimeError("openroad is not on PATH")
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), KIT_LEF=str(kit_lef), NUM_CORES=str(CORES),
               CELL_LEFS=" ".join(str(path) for path in lefs), PIN_ACCESS_REPORT=str(report))
    if tracks:
        env["TRACKS_TCL"] = str(tracks)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            cwd=report.parent, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise RuntimeError(f"pin_access.tcl ended with {result.returncode}:\n{tail}")
    if not report.is_file():
        raise RuntimeError(f"pin_access.tcl wrote no report {report}")
    return report.read_text()


def built_lefs(folder):
    """LEF of every ERDIV cell in a build folder."""
    lefs = {path.stem: path for path in Path(folder).glob("erdiv_*.lef")}
    missing = sorted(set(registry()) - set(lefs))
    if missing:
        raise ValueError(f"no LEF in {folder} for {', '.join(missing)}")
    return [lefs[name] for name in sorted(lefs)]


@pytest.fixture(scope="module")
def built(kit_lef):
    lefs = built_lefs(BUILD_LEF)
    return lefs, read_report(run_pin_access(lefs, REPORT, kit_lef))


@pytest.fixture(scope="module")
def cases(kit_lef, tmp_path_factory):
    report = tmp_path_factory.mktemp("pin_access") / "cases.txt"
    return read_report(run_pin_access([CASES / "clear.lef", CASES / "blocked.lef"], report, kit_lef))


# --------------------------------------------------------------------------
# ERDIV cells
# --------------------------------------------------------------------------

def test_report_holds_every_signal_pin_at_every_offset(built, metal2):
    lefs, access = built
    expected = track_offsets(*metal2)
    for path in lefs:
        for cell, pins in signal_pins(path).items():
            assert set(access.get(cell, {})) == pins, cell
            for pin in pins:
                assert sorted(access[cell][pin]) == pytest.approx(expected), f"{cell}/{pin}"


def test_every_pin_reached_at_every_offset(built):
    _, access = built
    misses = [f"{cell}/{pin} at {offset:.2f} um" for cell, pins in sorted(access.items())
              for pin, by_offset in sorted(pins.items())
              for offset, result in sorted(by_offset.items()) if result == "no"]
    assert not misses, f"no access point for {', '.join(misses)}; see {REPORT}"


def test_missing_built_lef_fails(tmp_path):
    for name in sorted(registry())[1:]:
        (tmp_path / f"{name}.lef").write_text("")
    with pytest.raises(ValueError, match=f"no LEF in .* for {sorted(registry())[0]}$"):
        built_lefs(tmp_path)


# --------------------------------------------------------------------------
# cases
# --------------------------------------------------------------------------

def test_clear_pin_reached_at_every_offset(cases, metal2):
    assert sorted(cases["case_clear"]["A"]) == pytest.approx(track_offsets(*metal2))
    assert "no" not in cases["case_clear"]["A"].values()


def test_blocked_pin_reported_without_access(cases, metal2):
    assert sorted(cases["case_blocked"]["A"]) == pytest.approx(track_offsets(*metal2))
    assert set(cases["case_blocked"]["A"].values()) == {"no"}


def test_missing_lef_fails(kit_lef, tmp_path):
    report = tmp_path / "report.txt"
    with pytest.raises(RuntimeError, match="no file .*nokit_cell.lef"):
        run_pin_access([CASES / "clear.lef", CASES / "nokit_cell.lef"], report, kit_lef)
    assert not report.exists()


def test_openroad_error_fails(kit_lef, tmp_path):
    report = tmp_path / "report.txt"
    report.write_text(REPORT_TEXT)
    with pytest.raises(RuntimeError, match="IFP-0010"):
        run_pin_access([CASES / "clear.lef"], report, kit_lef, tracks=CASES / "unknown_layer_tracks.tcl")
    assert not report.exists()
