"""Shared steps of the tests"""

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
