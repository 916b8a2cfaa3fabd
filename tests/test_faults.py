# ==========================================================================
# test_faults.py   planted router short against a copy of the generator
# ==========================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from erdiv import cell
from erdiv.circuits import registry

ROOT    = Path(__file__).resolve().parents[1]
PATCH   = ROOT / "tests" / "faults" / "router_short.patch"
AND2    = "erdiv_domino_and2_p5k1_1"
NODE    = "dyn"
INPUT   = "A"
TIMEOUT = 120

# routed nets of a cell and the kinds of their terminals, printed as JSON
NETS_SCRIPT = """
import json, sys
from erdiv import cell, devices
from erdiv.circuits import registry
layout = cell.generate(registry()[sys.argv[1]](), devices.build_template())
kinds = {}
for net, routed in layout.routes.items():
    kinds[net] = len(routed.uses)
print(json.dumps(kinds))
"""


def copy_generator(folder):
    """The generator and the committed schematics in a folder of their own."""
    shutil.copytree(ROOT / "erdiv", folder / "erdiv", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", folder / "cells")
    return folder


def git_apply(patch, folder, *options):
    return subprocess.run(["git", "apply", *options, str(patch)], cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def patched_copy(tmp_path_factory):
    folder = copy_generator(tmp_path_factory.mktemp("router_short"))
    result = git_apply(PATCH, folder)
    assert result.returncode == 0, result.stderr
    assert (folder / "erdiv" / "cell.py").read_text() != (ROOT / "erdiv" / "cell.py").read_text()
    return folder


# ==========================================================================
# Patch file
# ==========================================================================

def test_first_line_says_deliberate_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("deliberate test bug")


def test_patch_touches_cell_only():
    text = PATCH.read_text()
    targets = [line.split()[-1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))]
    assert targets == ["a/erdiv/cell.py", "b/erdiv/cell.py"]


def test_patch_applies_to_cell_copy(tmp_path):
    (tmp_path / "erdiv").mkdir()
    shutil.copyfile(ROOT / "erdiv" / "cell.py", tmp_path / "erdiv" / "cell.py")
    result = git_apply(PATCH, tmp_path, "--check")
    assert result.returncode == 0, result.stderr

    # inside another work tree git apply skips the patch and still succeeds, so the file is compared
    result = git_apply(PATCH, tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "erdiv" / "cell.py").read_text() != (ROOT / "erdiv" / "cell.py").read_text()


def test_garbled_patch_does_not_apply(tmp_path):
    (tmp_path / "erdiv").mkdir()
    source = tmp_path / "erdiv" / "cell.py"
    shutil.copyfile(ROOT / "erdiv" / "cell.py", source)
    text = PATCH.read_text()
    context = "     found = terminals(template, placement, grid, nearest, metals)\n"
    assert context in text
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(text.replace(context, "     found = terminals(template, placement)\n"))
    result = git_apply(garbled, tmp_path)
    assert result.returncode != 0
    assert source.read_text() == (ROOT / "erdiv" / "cell.py").read_text()


# ==========================================================================
# Patched generator
# ==========================================================================

def test_patched_copy_builds_cell(patched_copy, tmp_path):
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "erdiv", "cells", AND2, "--build", str(build)],
                            cwd=patched_copy, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert (build / "gds" / f"{AND2}.gds").stat().st_size > 0
    assert (build / "lef" / f"{AND2}.lef").is_file()


def test_patched_router_joins_node_to_input(patched_copy, template):
    clean = cell.generate(registry()[AND2](), template).routes
    assert NODE in clean and INPUT in clean

    result = subprocess.run([sys.executable, "-c", NETS_SCRIPT, AND2], cwd=patched_copy,
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    patched = json.loads(result.stdout.splitlines()[-1])
    assert NODE not in patched
    assert INPUT in patched
    assert len(patched) == len(clean) - 1
