# Guard ring check tests

import random
import sys
from pathlib import Path

import pytest

from helpers import run

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "guard_ring_cases.py"


def run_check(gds, cell="input_pair", net="VSS"):
    result = run([sys.executable, CHECK, gds, "--cell", cell, "--net", net])
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else ""


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    result = run([sys.executable, GENERATOR, folder])
    assert result.returncode == 0, "case generator failed"
    return folder


def test_good_ring_passes(cases):
    code, last = run_check(cases / "good.gds")
    assert code == 0
    assert last.startswith("guard ring: PASS")
    assert "all 2 gates of input_pair" in last
    assert "on VSS" in last


# Failing layouts and the reason each must give
FAILURES = {
    "gap": ["no closed p+ tap ring", "gap near (6.750, 0.500) um, 0.400 um wide", "net VSS"],
    "no_ring": ["no p+ substrate tap"],
    "other_net": ["is on net VDD instead of VSS"],
    "unlabelled": ["not connected to any labelled net"],
    "outside_second": ["1 of 2 gates is outside", "gate at (10.750, 0.500) um", "gate net G2"],
    "outside_first": ["1 of 2 gates is outside", "gate at (-9.250, 0.500) um", "gate net G2"],
    "no_device": ["contains no device"],
}


@pytest.mark.parametrize("name", sorted(FAILURES))
def test_bad_layout_fails(cases, name):
    code, last = run_check(cases / (name + ".gds"))
    assert code != 0
    assert last.startswith("guard ring: FAIL")
    for reason in FAILURES[name]:
        assert reason in last


def test_missing_gds_fails(tmp_path):
    code, last = run_check(tmp_path / "absent.gds")
    assert code != 0
    assert last.startswith("guard ring: FAIL")
    assert "does not exist" in last


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"

    # Write bytes from a fixed seed so that a failure can be repeated
    path.write_bytes(random.Random(130).randbytes(8192))
    code, last = run_check(path)
    assert code != 0
    assert last.startswith("guard ring: FAIL")
    assert "cannot read" in last


def test_wrong_cell_fails(cases):
    code, last = run_check(cases / "good.gds", cell="input_pair_x")
    assert code != 0
    assert last.startswith("guard ring: FAIL")
    assert "has no cell input_pair_x" in last
