# ==========================================================================
# test_density_study.py   cell density beside the kit: readers and figures
# ==========================================================================

from pathlib import Path

import pytest

from erdiv.study import density
from erdiv.study.report import StudyError, read_hashes, sha256

ROOT  = Path(__file__).resolve().parents[1]
DOC   = ROOT / "doc" / "study" / "density.rst"

CDL = """\
.SUBCKT cell_a Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=1.12u l=130.00n ng=1
.ENDS
.SUBCKT cell_b Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n ng=1
.ENDS
"""

LEF = """\
MACRO cell_a
  SIZE 1.44 BY 3.78 ;
END cell_a
MACRO cell_b
  SIZE wide BY 3.78 ;
END cell_b
"""


# ==========================================================================
# Readers
# ==========================================================================

def test_cdl_gate_width_counts_multiplier():
    assert density.cdl_gate_width(CDL, "cell_a", "case") == pytest.approx(0.64 + 2 * 1.12)


@pytest.mark.parametrize("name, message", [("cell_b", "without a width"), ("cell_c", "no .SUBCKT")])
def test_cdl_gate_width_refuses_garbled_or_missing(name, message):
    with pytest.raises(StudyError, match=message):
        density.cdl_gate_width(CDL, name, "case")


def test_lef_size_read():
    assert density.lef_size(LEF, "cell_a", "case") == (1.44, 3.78)


@pytest.mark.parametrize("name, message", [("cell_b", "not understood"), ("cell_c", "no MACRO")])
def test_lef_size_refuses_garbled_or_missing(name, message):
    with pytest.raises(StudyError, match=message):
        density.lef_size(LEF, name, "case")


def test_kit_and2_against_hand_sum():
    # sg13g2_and2_1 in the kit's CDL: NMOS 0.64, 0.74, 0.64 and PMOS 0.84, 1.12, 0.84 um
    found = {item["name"]: item for item in density.kit_cells()}
    assert found["sg13g2_and2_1"]["gate_width"] == pytest.approx(4.82)
    assert found["sg13g2_and2_1"]["area"] == pytest.approx(2.40 * 3.78)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(StudyError, match="no LEF"):
        density.own_cells(tmp_path)


# ==========================================================================
# Figures
# ==========================================================================

def test_density_just_past_limit_marked_over():
    width = 3.78
    just = density.entry("a", 1.0, width, width / density.LIMIT * 1.001)
    past = density.entry("b", 1.0, width, width / density.LIMIT * 0.999)
    rows = {row[0]: row[-1] for row in density.area_rows([just, past], [])}
    assert rows == {"a": "within", "b": "over"}


def test_written_study_matches_netlists():
    hashes = read_hashes(DOC, density.COMMAND, density.TITLE)
    assert hashes
    for name, digest in hashes.items():
        path = ROOT / name
        assert path.is_file(), f"{name}: run {density.COMMAND} after make extract"
        assert sha256(path) == digest, f"{name} changed since the study; run {density.COMMAND}"
