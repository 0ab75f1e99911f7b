"""Bench runs in batch ngspice for the tests"""

import re
import subprocess
import tempfile
from pathlib import Path

from padim import kit, passives

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = kit.model_library()

# Schematics of the core and of the amplifier, subcells first
NETLIST = ROOT / "netlist"
CORE_CELLS = [NETLIST / f"{name}.spice"
              for name in ("input_pair", "input_chopper", "core_opamp", "rrl", "output_chopper", "core")]
AMPLIFIER_CELLS = CORE_CELLS + [NETLIST / f"{name}.spice" for name in ("feedback_array", "chopper_ia")]
LIMITS = ROOT / "signoff" / "chopper_ia.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def models(section):
    """The kit's section as include lines, which start in a fraction of the time of .lib"""
    return "\n".join(kit.model_section(section))


def kit_parameter(name, models="models_global.spice"):
    """A parameter's value from one of the kit's continuous model files"""
    path = KIT_LIB.parent / "continuous" / models
    for line in path.read_text().splitlines():
        match = re.match(rf"^[+.]?\s*(?:param\s+)?{re.escape(name)}\s*=\s*\{{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line)
        if match:
            return float(match.group(1))
    raise SpiceError(f"{name} is not in {path}")


def run_deck(text, name="deck", timeout=600):
    """Run a whole deck and return its 'name = number' lines as lists of floats"""
    with tempfile.TemporaryDirectory(prefix=f"padim-{name}-") as folder:
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(text)
        print(f"  ngspice {name} in {folder}", flush=True)
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice {name} failed (exit {result.returncode}): "
                         + "; ".join(errors[:5]))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def locked_corners():
    """The sign-off corners of the locked limits, by name"""
    return passives.locked_corners(LIMITS)


def bench_deck(bench, cells, section="tt", temp=27, vdd=1.2, seeds=0, extra=(), corner=None):
    """A bench as the tests run it: kit models, cells and, with seeds, a mismatch loop

    With seeds > 0 the bench's control block runs once for each seed 1..seeds, with the
    kit's mismatch section, the same way that setseed and reset step through samples.
    A locked corner, when given, sets the process with its own res and cap sections and the
    temperature in place of section and temp.
    """
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    if corner is not None:
        temp = corner.temp
        model_lines = "\n".join(kit.corner_section(corner.process, corner.res, corner.cap, mismatch=seeds > 0))
    else:
        model_lines = models(f"{section}_mm" if seeds else section)
    head = [title, model_lines, f".temp {temp}", f".param vdd={vdd}"]
    head += [f".include {Path(cell).resolve()}" for cell in cells]
    head += list(extra)
    if seeds:
        start = body.index(".control")
        end = body.index(".endc")
        loop = ["let sample = 1", f"while sample <= {seeds}", "setseed $&sample", "reset"]
        loop += body[start + 1:end]
        loop += ["let sample = sample + 1", "end"]
        body = body[:start + 1] + loop + body[end:]
    return "\n".join(head + body) + "\n"
