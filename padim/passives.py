"""Passive devices at the sign-off corners"""

import math
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from padim import kit

MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po_0p69"

# Two sizes of each device give the two coefficients of its form exactly
MIM_SIDES = (10.0, 30.0)        # um, squares
RES_LENGTHS = (10.0, 80.0)      # um

# Small-signal bias
COMMON_MODE = 0.6               # V
RES_DROP = 1e-3                 # V across each resistor
FREQUENCY = 1e6                 # Hz of the admittance

REFERENCE = "tt"
CORNER_KEYS = ("process", "temp", "res", "cap", "res_r0", "res_r1", "mim_p", "mim_q",
               "res_measured", "mim_measured")
FIGURE = re.compile(r"^\s*(cap\d+|res\d+)\s*=\s*(\S+)\s*$")


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class LockedCorner:
    name: str
    process: str
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def label(self):
        return f"{self.process}, {self.temp:g} C, res {self.res}, cap {self.cap}"


@dataclass(frozen=True)
class CornerValues:
    corner: LockedCorner
    res_r0: float                # Ohm
    res_r1: float                # Ohm/um
    mim_p: float                 # sqrt(fF)
    mim_q: float                 # sqrt(fF)/um
    res_measured: tuple          # Ohm, one a length of res_lengths
    mim_measured: tuple          # F, one a side of mim_sides


@dataclass(frozen=True)
class Passives:
    path: Path
    mim_sides: tuple
    res_lengths: tuple
    corners: dict                # name: CornerValues

    def values(self, corner):
        if corner not in self.corners:
            raise PassiveError(f"passives file {self.path} has no corner {corner!r}; it holds "
                               f"{', '.join(self.corners)}")
        return self.corners[corner]


# Locked corners
def locked_corners(path):
    """The [[corner]] tables of the locked limits, res and cap nominal where absent"""
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PassiveError(f"cannot read limits file {path}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise PassiveError(f"limits file {path} has no [[corner]] tables")

    corners = {}
    for index, entry in enumerate(entries, 1):
        where = f"limits file {path}, corner {entry.get('name', index)!r}"
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise PassiveError(f"{where} lacks {', '.join(missing)}")
        temp = entry["temp"]
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise PassiveError(f"{where}: temp must be a number, not {temp!r}")
        if entry["process"] not in kit.PROCESSES:
            raise PassiveError(f"{where}: no process {entry['process']!r}; the processes are "
                               f"{', '.join(kit.PROCESSES)}")
        for key in ("res", "cap"):
            if entry.get(key, "nom") not in kit.RESCAP_SECTIONS:
                raise PassiveError(f"{where}: no {key} section {entry[key]!r}; the {key} sections are "
                                   f"{', '.join(kit.RESCAP_SECTIONS)}")
        if entry["name"] in corners:
            raise PassiveError(f"{where} stands twice")
        corners[entry["name"]] = LockedCorner(entry["name"], entry["process"], temp,
                                              entry.get("res", "nom"), entry.get("cap", "nom"))
    if REFERENCE not in corners:
        raise PassiveError(f"limits file {path} has no corner {REFERENCE!r}, against which the "
                           f"ratios are taken")
    return corners


# Deck and run
def deck(corner, kit_name="sky130A", sides=MIM_SIDES, lengths=RES_LENGTHS):
    lines = [f"passives at {corner.name}: {corner.label}",
             *kit.corner_section(corner.process, corner.res, corner.cap, kit=kit_name),
             f".temp {corner.temp:g}",
             f"vcap top 0 dc {COMMON_MODE:g} ac 1",
             f"vres high 0 dc {COMMON_MODE + RES_DROP / 2:.6g}"]

    # Sense each device's current in a source of its own at the common mode
    for index, side in enumerate(sides):
        lines += [f"xcap{index} top bottom{index} {MIM} w={side:g} l={side:g} mult=1 m=1",
                  f"vcap{index} bottom{index} 0 dc {COMMON_MODE:g}"]
    for index, length in enumerate(lengths):
        lines += [f"xres{index} high low{index} 0 {RESISTOR} l={length:g} mult=1 m=1",
                  f"vres{index} low{index} 0 dc {COMMON_MODE - RES_DROP / 2:.6g}"]

    lines += [".control", "set num_threads=1", "set numdgt=15", "op"]
    lines += [f"let res{index} = {RES_DROP:g} / i(vres{index})" for index in range(len(lengths))]
    lines += ["print " + " ".join(f"res{index}" for index in range(len(lengths))),
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let cap{index} = imag(i(vcap{index})) / (2 * pi * {FREQUENCY:g})" for index in range(len(sides))]
    lines += ["print " + " ".join(f"cap{index}" for index in range(len(sides))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, folder, kit_name="sky130A", sides=MIM_SIDES, lengths=RES_LENGTHS, timeout=300):
    """One ngspice run of a corner in a fresh folder; the measured R and C of every size"""
    if shutil.which("ngspice") is None:
        raise PassiveError("ngspice is not on the PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / "passives.sp"
    netlist.write_text(deck(corner, kit_name, sides, lengths))
    result = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = folder / "passives.log"
    log.write_text(result.stdout + result.stderr)

    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise PassiveError(f"ngspice at {corner.name} in {folder} failed (exit {result.returncode}): "
                           f"{'; '.join(errors[:3]) or 'see ' + str(log)}")

    return read_figures(result.stdout, log, sides, lengths)


def read_figures(output, log, sides=MIM_SIDES, lengths=RES_LENGTHS):
    """The printed R and C of every size, each printed once as a positive number"""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise PassiveError(f"{log}: {name} is {text!r}, not a number") from None
            if name in figures or not math.isfinite(value) or value <= 0:
                raise PassiveError(f"{log}: {name} = {text} is printed twice or is not a positive number")
            figures[name] = value
    wanted = [f"res{index}" for index in range(len(lengths))] + [f"cap{index}" for index in range(len(sides))]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PassiveError(f"{log} lacks {', '.join(missing)}")
    return (tuple(figures[f"res{index}"] for index in range(len(lengths))),
            tuple(figures[f"cap{index}"] for index in range(len(sides))))


# Coefficients
def coefficients(corner, res_measured, mim_measured, sides=MIM_SIDES, lengths=RES_LENGTHS):
    """R(L) = r0 + r1 L and sqrt(C / fF) = p + q s, each through its two sizes"""
    (l1, l2), (r1, r2) = lengths, res_measured
    slope = (r2 - r1) / (l2 - l1)
    (s1, s2), (c1, c2) = sides, (math.sqrt(c * 1e15) for c in mim_measured)
    q = (c2 - c1) / (s2 - s1)
    return CornerValues(corner, r1 - slope * l1, slope, c1 - q * s1, q, tuple(res_measured), tuple(mim_measured))


def row(values, reference):
    """One line of the printout: every measured value and its ratio against the reference"""
    corner = values.corner
    line = f"{corner.name:<8} {corner.process:<4} {corner.temp:>5g}  {corner.res:<4} {corner.cap:<4}"
    for value, base in zip(values.res_measured, reference.res_measured):
        line += f"  {value / 1e3:7.4f} kOhm {value / base:6.4f}"
    for value, base in zip(values.mim_measured, reference.mim_measured):
        line += f"  {value * 1e12:9.5f} pF {value / base:6.4f}"
    return line


def heading(sides=MIM_SIDES, lengths=RES_LENGTHS):
    line = f"{'corner':<8} {'proc':<4} {'temp':>5}  {'res':<4} {'cap':<4}"
    for length in lengths:
        line += f"  {f'R, L = {length:g} um':>12} {'ratio':>6}"
    for side in sides:
        line += f"  {f'C, {side:g} um':>12} {'ratio':>6}"
    return line


def write(path, results, limits_path, kit_name, command, sides=MIM_SIDES, lengths=RES_LENGTHS):
    lines = ["# Passive devices at the sign-off corners",
             f"# Generated by `{command}` (padim/passives.py); do not edit.",
             f"# One batch ngspice run a corner of {limits_path}, with the kit's sections and the",
             "# corner's res and cap sections.",
             f"# {RESISTOR}: R(L) = res_r0 + res_r1 L in Ohm with L in um, from {RES_DROP * 1e3:g} mV",
             f"# across at {COMMON_MODE:g} V and the body on 0. {MIM}, a square of side s in um:",
             f"# sqrt(C / fF) = mim_p + mim_q s, from the admittance at {FREQUENCY / 1e6:g} MHz.",
             "# res_measured (Ohm) and mim_measured (F) hold the runs at res_lengths and mim_sides.",
             "",
             f'limits = "{limits_path}"',
             f'kit = "{kit_name}"',
             f"mim_sides = [{', '.join(f'{side:g}' for side in sides)}]",
             f"res_lengths = [{', '.join(f'{length:g}' for length in lengths)}]",
             ""]
    for values in results:
        corner = values.corner
        lines += [f"[corner.{corner.name}]",
                  f'process = "{corner.process}"',
                  f"temp = {corner.temp:g}",
                  f'res = "{corner.res}"',
                  f'cap = "{corner.cap}"',
                  f"res_r0 = {values.res_r0:.10g}",
                  f"res_r1 = {values.res_r1:.10g}",
                  f"mim_p = {values.mim_p:.10g}",
                  f"mim_q = {values.mim_q:.10g}",
                  f"res_measured = [{', '.join(f'{value:.10g}' for value in values.res_measured)}]",
                  f"mim_measured = [{', '.join(f'{value:.10g}' for value in values.mim_measured)}]",
                  ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def measure(limits_path, out_path, work, kit="sky130A", command="padim passives", progress=print):
    """Run every locked corner, write the coefficient file and return it as load reads it"""
    corners = locked_corners(limits_path)
    work = Path(work).resolve()
    progress(heading())

    # Run the reference first, so that every row can give its ratios
    order = [REFERENCE] + [name for name in corners if name != REFERENCE]
    results = {}
    for name in order:
        start = time.monotonic()
        res_measured, mim_measured = run(corners[name], work / name, kit)
        results[name] = coefficients(corners[name], res_measured, mim_measured)
        progress(f"{row(results[name], results[REFERENCE])}  ({time.monotonic() - start:.2f} s)")
    path = write(out_path, [results[name] for name in corners], limits_path, kit, command)
    return load(path)


# Reading and values
def load(path):
    """The coefficient file that measure writes, checked key by key"""
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"passives file {path} is missing; `padim passives` writes it")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PassiveError(f"cannot read passives file {path}: {error}") from None

    def numbers(where, key, value, count=None):
        """One number, or a list of count numbers"""
        if count is not None and (not isinstance(value, list) or len(value) != count):
            raise PassiveError(f"passives file {path}: {where}{key} must be a list of {count} numbers, "
                               f"not {value!r}")
        items = value if count is not None else [value]
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item)
               for item in items):
            raise PassiveError(f"passives file {path}: {where}{key} must hold numbers only, not {value!r}")
        return tuple(float(item) for item in items)

    for key in ("mim_sides", "res_lengths", "corner"):
        if key not in data:
            raise PassiveError(f"passives file {path} lacks {key}")
    sides = numbers("", "mim_sides", data["mim_sides"], 2)
    lengths = numbers("", "res_lengths", data["res_lengths"], 2)
    if not isinstance(data["corner"], dict) or not data["corner"]:
        raise PassiveError(f"passives file {path}: corner must hold one table a corner")

    corners = {}
    for name, entry in data["corner"].items():
        where = f"corner.{name}."
        if not isinstance(entry, dict):
            raise PassiveError(f"passives file {path}: corner.{name} is not a table")
        missing = [key for key in CORNER_KEYS if key not in entry]
        if missing:
            raise PassiveError(f"passives file {path}: corner.{name} lacks {', '.join(missing)}")
        for key in ("process", "res", "cap"):
            if not isinstance(entry[key], str):
                raise PassiveError(f"passives file {path}: {where}{key} must be a name, not {entry[key]!r}")
        corner = LockedCorner(name, entry["process"], numbers(where, "temp", entry["temp"])[0],
                              entry["res"], entry["cap"])
        coefficient = [numbers(where, key, entry[key])[0] for key in ("res_r0", "res_r1", "mim_p", "mim_q")]
        for key, value in (("res_r1", coefficient[1]), ("mim_q", coefficient[3])):
            if value <= 0:
                raise PassiveError(f"passives file {path}: {where}{key} must be greater than 0, not {value:g}")
        corners[name] = CornerValues(corner, *coefficient,
                                     numbers(where, "res_measured", entry["res_measured"], len(lengths)),
                                     numbers(where, "mim_measured", entry["mim_measured"], len(sides)))
    return Passives(path, sides, lengths, corners)


def units(mult):
    if isinstance(mult, bool) or not isinstance(mult, int) or mult < 1:
        raise PassiveError(f"mult must be a whole number of at least 1, not {mult!r}")
    return mult


def capacitance(passives, corner, w, l, mult=1):
    """C in F of a sky130_fd_pr__cap_mim_m3_1 of w by l um at a corner, mult plates in parallel

    The square's coefficients give the kit's form C = ca (w + dw)(l + dw), with ca = q^2 in fF/um2
    and dw = p / q in um, so that a plate with w unequal to l takes the same two figures.
    """
    values = passives.values(corner)
    if w <= 0 or l <= 0:
        raise PassiveError(f"a MiM of {w:g} um by {l:g} um has no area")
    area = values.mim_q ** 2
    grow = values.mim_p / values.mim_q
    return units(mult) * area * (w + grow) * (l + grow) * 1e-15


def resistance(passives, corner, l, mult=1):
    """R in Ohm of a sky130_fd_pr__res_high_po_0p69 of length l um at a corner, mult units in parallel

    Write parallel units as instances of their own, as netlist/feedback_array.spice does. In
    ngspice 45, m on an instance of the 0p69 subcircuit is dropped when no instance of
    sky130_fd_pr__res_high_po itself in the deck carries m, so mult=2 m=2 then simulates one unit.
    """
    values = passives.values(corner)
    if l <= 0:
        raise PassiveError(f"a resistor of L = {l:g} um has no length")
    return (values.res_r0 + values.res_r1 * l) / units(mult)
