# =============================================================================
# test_make_lanes.py    make test's lanes against the core count
# =============================================================================
import re
import subprocess

import pytest

from conftest import ROOT


def dry_run(cores):
    done = subprocess.run(["make", "-n", "test", f"CORES={cores}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def lanes(text):
    """(build jobs, test jobs, cell jobs, macro jobs, macro waits for the others)"""
    build = re.search(r"(?m)^make -j (\d+) build/", text)
    tests = re.search(r"UGARO_JOBS=(\d+) \S+ -m pytest", text)
    cells = re.search(r"signoff run -j (\d+) \$config", text)
    macro = re.search(r"signoff run -j (\d+) signoff/ugaro\.toml", text)
    assert build and tests and cells and macro, text
    before = text[:macro.start()]
    waits = re.search(r"(?m)^wait; \\$", before[before.rfind("&"):]) is not None
    return int(build.group(1)), int(tests.group(1)), int(cells.group(1)), int(macro.group(1)), waits


@pytest.mark.parametrize("cores", [2, 3, 4, 5])
def test_few_cores_run_the_macro_after_the_cells(cores):
    build, tests, cells, macro, waits = lanes(dry_run(cores))
    assert waits
    assert build == cores
    assert tests + cells == cores
    assert macro == cores


@pytest.mark.parametrize("cores", [6, 8, 16])
def test_many_cores_run_the_lanes_side_by_side(cores):
    build, tests, cells, macro, waits = lanes(dry_run(cores))
    assert not waits
    assert build == cores
    assert tests + cells + macro == cores
    assert cells == 2
