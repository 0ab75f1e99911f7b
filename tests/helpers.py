"""Shared steps of the tests"""

import os
import subprocess
import sys

import pytest


def refused(error_type, call, *words):
    """Run a call that must be refused and check that its message names every word"""
    with pytest.raises(error_type) as caught:
        call()
    message = str(caught.value)
    print(f"  {type(caught.value).__name__}: {message}")
    for word in words:
        assert word in message, f"{word!r} is not in the message"
    return message


def run(command):
    """Run a command, printing it and what it prints"""
    print("running: " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


def core_first_cut_spec():
    """specs/core.toml with the first cut of gm/ID (tests/cases/core_first_cut.toml) in place of its
    drawn sizes and the search on, written to build/tests; its path"""
    from ngspice import ROOT
    text = (ROOT / "specs" / "core.toml").read_text()
    start, end = "# Start: the core as drawn", "[search]\n"
    off = "iterations = 0             # the drawn sizes above are evaluated, not searched\n"
    for passage in (start, end, off):
        assert text.count(passage) == 1, f"{passage!r} is not once in specs/core.toml"
    case = (ROOT / "tests" / "cases" / "core_first_cut.toml").read_text()
    case = case[case.index("# First cut:"):]
    text = text[:text.index(start)] + case + text[text.index(end):].replace(off, "")
    folder = ROOT / "build" / "tests"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "core_first_cut.toml"
    # Written under a name of its own and moved, as the test workers write it at the same time
    scratch = folder / f"core_first_cut.{os.getpid()}.toml"
    scratch.write_text(text)
    os.replace(scratch, path)
    return path
