"""Supply floors of the NMOS-input class-AB op-amp's output stage, from the tables

The stage (High Temperature Electronics Design for Aero Engine Controls and Health Monitoring,
section 4.1.3, Figure 4.4) drives a PMOS output MPO from node XP and an NMOS output MNO from node
YN. A floating class-AB control, a PMOS MCP (source XP, drain YN) and an NMOS MCN (source YN,
drain XP), sits between the two gates; the gate of MCP is held at VDD - VSG(MPO) - VSG(MCP) by two
PMOS diodes fed by an NMOS source, and the gate of MCN at VGS(MNO) + VGS(MCN) by two NMOS diodes fed
by a PMOS source, so that two translinear loops set the quiescent current. Every device needs
VDSAT plus a slack of 50 mV. The paths at 1.2 V are:

1. output: VGS(MNO) + VSG(MPO) + VDSAT of the control + slack
2. stacks: VSG(MPO) + VSG(MCP) + VDSAT of the NMOS source + slack, and VGS(MNO) + VGS(MCN) +
   VDSAT of the PMOS source + slack
3. folded cascode: the top source and PMOS cascode above XP must fit inside VSG(MPO), and the
   bottom source and NMOS cascode below YN inside VGS(MNO)

The quiescent current scales the densities of the four loop devices together, so the window is a
range of the output pfet's density. Its lower end is also held above the output pfet's leakage at
VSG = 0, which is greatest at ff 125 C.

The control devices and the upper diode of each stack sit in wells of their own tied to their
sources (the nfets in a deep n-well), so they have no body effect; with their bulks at the rails
their sources would sit 0.3 to 0.6 V above them, past the tables' 0.4 V of body bias.
"""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from padim import kit
from padim.spec import CORNERS
from padim.table import TableError

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
SLACK = 0.05                # V
FINGER_W = 5.0              # um, the tables that CI builds
OUTPUT_VDS = 0.6            # V across each output device at the quiescent point
CONTROL_VDS = 0.2           # V, where the control devices are looked up
SOURCE_VDS = 0.3            # V, where the sources and cascodes are looked up
LEAK_CORNER = "ff_hot"
SCALES = np.logspace(-3, 2, 101)     # the loop's densities against the variant's, 20 a decade

# Role: device type
ROLES = {"out_n": NFET, "out_p": PFET, "control_n": NFET, "control_p": PFET, "source_n": NFET,
         "source_p": PFET, "top": PFET, "cascode_p": PFET, "bottom": NFET, "cascode_n": NFET}
LOOP = ("out_n", "out_p", "control_n", "control_p")
PATHS = ("output", "stack_p", "stack_n", "fold_p", "fold_n")


class FloorError(ValueError):
    pass


@dataclass
class Variant:
    name: str
    about: str
    devices: dict               # role -> (L, density in A/um)
    per_corner: bool = False


@dataclass
class Floors:
    """The paths of one variant at one corner and one scale of the loop's densities"""
    corner: str
    scale: float
    paths: dict = field(default_factory=dict)    # path -> needed V, or None where off the tables
    detail: dict = field(default_factory=dict)   # role -> (|VGS|, VDSAT)

    def feasible(self, supply):
        return all(value is not None and value <= supply + 1e-12 for value in self.paths.values())


def variants(spec):
    """The [[floors]] variants of a spec, checked"""
    found = []
    for index, entry in enumerate(spec.floors, 1):
        name = entry.get("name")
        if not isinstance(name, str):
            raise FloorError(f"{spec.path}: [[floors]] {index} has no name")
        unknown = set(entry) - set(ROLES) - {"name", "about", "per_corner"}
        missing = set(ROLES) - set(entry)
        if unknown or missing:
            raise FloorError(f"{spec.path}: [[floors]] {name} " + "; ".join(
                part for part in (f"lacks {', '.join(sorted(missing))}" if missing else "",
                                  f"has unknown keys {', '.join(sorted(unknown))}" if unknown else "") if part))
        devices = {}
        for role in ROLES:
            value = entry[role]
            if not isinstance(value, dict) or set(value) != {"l", "density"}:
                raise FloorError(f"{spec.path}: [[floors]] {name} {role} must be {{ l = ..., density = ... }}")
            length, density = value["l"], value["density"]
            for key, number in (("l", length), ("density", density)):
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0:
                    raise FloorError(f"{spec.path}: [[floors]] {name} {role} {key} must be a number above 0")
            kit.check_size(kit.device(ROLES[role]), float(length), FINGER_W)
            devices[role] = (float(length), float(density))
        found.append(Variant(name, str(entry.get("about", "")), devices, bool(entry.get("per_corner", False))))
    if not found:
        raise FloorError(f"{spec.path} holds no [[floors]] variant")
    return found


def gate(tables, role, corner, length, density, vds=None, vsb=0.0):
    """|VGS| and VDSAT of a device at a current density, or None where the table has no such bias"""
    device = ROLES[role]
    sign = kit.device(device).polarity
    table = tables.get(device, CORNERS[corner], FINGER_W)
    vds = vds if vds is not None else SOURCE_VDS
    try:
        vgs = table.lookup_vgs(L=length, VDS=sign * vds, VSB=sign * vsb, ID_W=density)
        vdsat = table.lookup("VDSAT", L=length, VGS=vgs, VDS=sign * vds, VSB=sign * vsb)
    except TableError:
        return None
    return abs(float(vgs)), abs(float(vdsat))


def paths_at(tables, variant, corner, scale=1.0):
    """Each path's needed supply (the fold paths as the supply that their margin leaves)"""
    result = Floors(corner, scale)
    looked = {}
    # The cascodes last: each one's source sits VDSAT and the slack above its rail, which is its
    # body bias. The control devices sit in wells of their own, tied to their sources.
    for role in ("out_n", "out_p", "control_n", "control_p", "source_n", "source_p", "top", "bottom"):
        length, density = variant.devices[role]
        vds = OUTPUT_VDS if role in ("out_n", "out_p") else CONTROL_VDS if role.startswith("control") \
            else SOURCE_VDS
        looked[role] = gate(tables, role, corner, length, density * (scale if role in LOOP else 1.0), vds)
    for role, below in (("cascode_p", "top"), ("cascode_n", "bottom")):
        length, density = variant.devices[role]
        looked[role] = None if looked[below] is None else \
            gate(tables, role, corner, length, density, SOURCE_VDS, looked[below][1] + SLACK)
    result.detail = {role: looked[role] for role in ROLES}

    def need(*terms):
        return None if any(term is None for term in terms) else sum(terms) + SLACK

    vgs = {role: None if value is None else value[0] for role, value in looked.items()}
    vdsat = {role: None if value is None else value[1] for role, value in looked.items()}
    control = None if vdsat["control_n"] is None or vdsat["control_p"] is None \
        else max(vdsat["control_n"], vdsat["control_p"])
    result.paths["output"] = need(vgs["out_n"], vgs["out_p"], control)
    result.paths["stack_p"] = need(vgs["out_p"], vgs["control_p"], vdsat["source_n"])
    result.paths["stack_n"] = need(vgs["out_n"], vgs["control_n"], vdsat["source_p"])
    # The fold paths as supplies: 1.2 V less what the output device's gate leaves them
    fold_p = None if vgs["out_p"] is None or vdsat["top"] is None or vdsat["cascode_p"] is None \
        else vdsat["top"] + vdsat["cascode_p"] + 2 * SLACK - vgs["out_p"]
    fold_n = None if vgs["out_n"] is None or vdsat["bottom"] is None or vdsat["cascode_n"] is None \
        else vdsat["bottom"] + vdsat["cascode_n"] + 2 * SLACK - vgs["out_n"]
    result.paths["fold_p"] = None if fold_p is None else kit.SUPPLY + fold_p
    result.paths["fold_n"] = None if fold_n is None else kit.SUPPLY + fold_n
    return result


def leakage(tables, length, corner=LEAK_CORNER):
    """The output pfet's drain current per um at VSG = 0 and |VDS| = 0.6 V"""
    table = tables.get(PFET, CORNERS[corner], FINGER_W)
    return float(table.lookup("ID_W", L=length, VGS=0.0, VDS=-OUTPUT_VDS, VSB=0.0))


def window(tables, variant, corner, supply=kit.SUPPLY):
    """The range of the output pfet's density at which every path fits the supply at a corner"""
    base = variant.devices["out_p"][1]
    good = [scale for scale in SCALES if paths_at(tables, variant, corner, scale).feasible(supply)]
    if not good:
        return None
    return base * min(good), base * max(good)


def intersect(ranges):
    """The common part of several ranges, None where one is None or they do not overlap"""
    if any(item is None for item in ranges):
        return None
    low = max(item[0] for item in ranges)
    high = min(item[1] for item in ranges)
    return (low, high) if low <= high else None


@dataclass
class Study:
    variant: Variant
    at_base: dict               # corner -> Floors at the variant's own densities
    windows: dict               # corner -> (low, high) or None, leakage included
    leak: float                 # A/um at ff_hot
    common: tuple               # the window of one density at every corner, or None


def study(tables, variant, corners, supply=kit.SUPPLY):
    leak = leakage(tables, variant.devices["out_p"][0])
    at_base = {corner: paths_at(tables, variant, corner) for corner in corners}
    windows = {}
    for corner in corners:
        own = window(tables, variant, corner, supply)
        floor = leakage(tables, variant.devices["out_p"][0], corner) if variant.per_corner else leak
        windows[corner] = intersect([own, (floor, math.inf)])
    common = None if variant.per_corner else intersect(list(windows.values()))
    return Study(variant, at_base, windows, leak, common)


def out_of_reach(result):
    """Corners without a window: every corner's own for a per-corner variant, else all when no common one"""
    if result.variant.per_corner:
        return [corner for corner, value in result.windows.items() if value is None]
    if result.common is None:
        return [corner for corner, value in result.windows.items() if value is None] or list(result.windows)
    return []


def span_text(result, corner):
    """A corner's window in uA/um; an end on the edge of the searched scales is shown open"""
    span = result.windows[corner]
    if span is None:
        return "none"
    base = result.variant.devices["out_p"][1]
    low = f"{span[0] * 1e6:.3g}" if span[0] > base * SCALES[0] * (1 + 1e-9) else f"{base * SCALES[0] * 1e6:.3g} or less"
    high = f"{span[1] * 1e6:.3g}" if span[1] < base * SCALES[-1] * (1 - 1e-9) else f"{base * SCALES[-1] * 1e6:.3g} or more"
    return f"{low} to {high}"


def printout(result, supply=kit.SUPPLY):
    variant = result.variant
    lines = [f"variant {variant.name}: {variant.about}",
             "  " + ", ".join(f"{role} L {length:g} um at {density * 1e6:.3g} uA/um"
                              for role, (length, density) in variant.devices.items()),
             f"  {'corner':8} " + " ".join(f"{path:>8}" for path in PATHS)
             + "   window of the output pfet's density (uA/um)"]
    for corner, floors in result.at_base.items():
        cells = []
        for path in PATHS:
            value = floors.paths[path]
            cells.append(f"{'off':>8}" if value is None else
                         f"{value:7.3f}{'*' if value > supply + 1e-12 else ' '}")
        lines.append(f"  {corner:8} " + " ".join(cells) + f"   {span_text(result, corner)}")
    lines.append(f"  (V needed from a {supply:g} V supply at the variant's densities; * exceeds it)")
    lines.append(f"  output pfet leakage at VSG = 0, ff_hot: {result.leak * 1e6:.3g} uA/um")
    if variant.per_corner:
        missing = out_of_reach(result)
        lines.append("  every corner has a density of its own" if not missing else
                     f"  corners without a density of their own: {', '.join(missing)}")
    elif result.common is None:
        lines.append("  no one density of the output pfet fits every corner")
    else:
        lines.append(f"  one density fits every corner: {result.common[0] * 1e6:.3g} to "
                     f"{result.common[1] * 1e6:.3g} uA/um")
    return lines


# A direct run of the output stage alone
QUIESCENT = 10e-6           # A through the output devices
CONTROL = 2e-6              # A through each control device, the fold's current shared between them
STACK = 1e-6                # A through each diode stack


def fingers(current, density):
    return max(1, round(current / (density * FINGER_W)))


def cascode_gate(tables, variant, corner, source_role, cascode_role):
    """|VG| of a cascode from its rail: VDSAT of the source below it, the slack and its own |VGS|"""
    source = gate(tables, source_role, corner, *variant.devices[source_role])
    cascode = None if source is None else gate(tables, cascode_role, corner, *variant.devices[cascode_role],
                                                 vsb=source[1] + SLACK)
    if source is None or cascode is None:
        raise FloorError(f"{variant.name} at {corner}: no bias of the {source_role} source or its cascode "
                         "in the tables")
    return source[1] + SLACK + cascode[0]


def stage_deck(tables, variant, corner, kit_name="sky130A"):
    """The output stage alone at a corner, biased by ideal references, its output held at mid-supply
    by an ideal servo

    Every device is the kit's and sized from the variant's densities: the output devices, the
    control devices, the diode stacks and their sources, and the fold's top and bottom sources and
    cascodes. The references are ideal current sources, and each cascode's gate is an ideal source
    at the voltage that the tables give for VDSAT of its source plus the slack plus its own VGS.
    """
    process = kit.corner(CORNERS[corner])
    model = {role: kit.device(device).model for role, device in ROLES.items()}
    size = {role: variant.devices[role] for role in ROLES}
    length = {role: size[role][0] for role in ROLES}

    def device(name, drain, gate, source, bulk, role, current, density=None):
        count = fingers(current, density or size[role][1])
        return (f"x{name} {drain} {gate} {source} {bulk} {model[role]} w={FINGER_W:g} l={length[role]:g} "
                f"nf=1 mult={count} m={count}")

    # Diodes of each stack at the loop's geometric-mean density, with the control device's L
    mean_p = math.sqrt(size["out_p"][1] * size["control_p"][1])
    mean_n = math.sqrt(size["out_n"][1] * size["control_n"][1])
    fold = 2 * CONTROL
    lines = [f"class-AB output stage of variant {variant.name} at {corner}",
             *kit.model_section(process.process, kit_name),
             f".temp {process.temp}",
             "vdd vdd 0 1.2",
             "* An ideal servo adds the current into YN that holds the unloaded output at mid-supply,",
             "* as the op-amp's loop would; the fold's own sources carry the rest",
             "vmid mid 0 0.6",
             "gservo 0 yn out mid 1e-4",
             "* output devices and the floating control between their gates",
             device("mpo", "out", "xp", "vdd", "vdd", "out_p", QUIESCENT),
             device("mno", "out", "yn", "0", "0", "out_n", QUIESCENT),
             device("mcp", "yn", "gp", "xp", "xp", "control_p", CONTROL),
             device("mcn", "xp", "gn", "yn", "yn", "control_n", CONTROL),
             "* PMOS diode stack for the gate of MCP, fed by an NMOS source mirrored from 1 uA",
             device("mdp1", "d1", "d1", "vdd", "vdd", "control_p", STACK, mean_p),
             device("mdp2", "gp", "gp", "d1", "d1", "control_p", STACK, mean_p),
             device("msn", "gp", "rn", "0", "0", "source_n", STACK),
             device("mrn", "rn", "rn", "0", "0", "source_n", STACK),
             f"iref_n vdd rn {STACK:g}",
             "* NMOS diode stack for the gate of MCN, fed by a PMOS source mirrored from 1 uA",
             device("mdn1", "e1", "e1", "0", "0", "control_n", STACK, mean_n),
             device("mdn2", "gn", "gn", "e1", "e1", "control_n", STACK, mean_n),
             device("msp", "gn", "rp", "vdd", "vdd", "source_p", STACK),
             device("mrp", "rp", "rp", "vdd", "vdd", "source_p", STACK),
             f"iref_p rp 0 {STACK:g}",
             "* The fold: top source and PMOS cascode into XP, bottom source and NMOS cascode out of YN,",
             "* each source mirrored from an ideal reference, each cascode gate an ideal source at VDSAT of",
             "* its source plus the slack plus its own VGS, from the tables",
             device("mtop", "ct", "pt", "vdd", "vdd", "top", fold),
             device("mtopd", "pt", "pt", "vdd", "vdd", "top", fold),
             f"itop pt 0 {fold:g}",
             device("mcasp", "xp", "pc", "ct", "vdd", "cascode_p", fold),
             f"vcasp vdd pc {cascode_gate(tables, variant, corner, 'top', 'cascode_p'):.4f}",
             device("mbot", "cb", "nb", "0", "0", "bottom", fold),
             device("mbotd", "nb", "nb", "0", "0", "bottom", fold),
             f"ibot vdd nb {fold:g}",
             device("mcasn", "yn", "nc", "cb", "0", "cascode_n", fold),
             f"vcasn nc 0 {cascode_gate(tables, variant, corner, 'bottom', 'cascode_n'):.4f}",
             ".control", "set num_threads=1", "op"]
    names = ["mpo", "mno", "mcp", "mcn", "mdp1", "mdp2", "msn", "mdn1", "mdn2", "msp", "mtop", "mcasp", "mbot",
             "mcasn"]
    roles = {"mpo": "out_p", "mno": "out_n", "mcp": "control_p", "mcn": "control_n", "mdp1": "control_p",
             "mdp2": "control_p", "msn": "source_n", "mdn1": "control_n", "mdn2": "control_n", "msp": "source_p",
             "mtop": "top", "mcasp": "cascode_p", "mbot": "bottom", "mcasn": "cascode_n"}
    for name in names:
        vector = f"@m.x{name}.m{model[roles[name]]}"
        lines += [f"let id_{name} = abs({vector}[id])", f"let vds_{name} = abs({vector}[vds])",
                  f"let vdsat_{name} = abs({vector}[vdsat])",
                  f'echo "device {name} id = $&id_{name} vds = $&vds_{name} vdsat = $&vdsat_{name}"']
    for node in ("xp", "yn", "gp", "gn", "ct", "cb"):
        lines += [f"let v_{node} = v({node})", f'echo "node {node} = $&v_{node}"']
    lines += ["let iq = abs(@m.xmpo.m" + model["out_p"] + "[id])", 'echo "quiescent = $&iq"',
              "let servo = (v(out) - v(mid)) * 1e-4", 'echo "servo = $&servo"',
              "let v_out = v(out)", 'echo "node out = $&v_out"', ".endc", ".end", ""]
    return "\n".join(lines)


def conflict(result):
    """For one density at every corner: the corner whose window starts highest and the one whose
    window ends lowest, where the first lies above the second; None where they overlap"""
    spans = {corner: span for corner, span in result.windows.items() if span is not None}
    if not spans:
        return None
    high_start = max(spans, key=lambda corner: (spans[corner][0], corner))
    low_end = min(spans, key=lambda corner: (spans[corner][1], corner))
    if spans[high_start][0] <= spans[low_end][1]:
        return None
    return high_start, low_end


def named_corners(result):
    """The corners that a variant leaves without a density: those without a window of their own,
    and for one density at every corner the two whose windows do not meet"""
    missing = [corner for corner, span in result.windows.items() if span is None]
    if not result.variant.per_corner:
        pair = conflict(result)
        missing += [corner for corner in (pair or ()) if corner not in missing]
    return missing


# Direct runs
def parse_stage(text):
    """Devices, nodes and the quiescent current from the output of a stage run"""
    devices, nodes, quiescent = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("device ") and len(words) == 11:
            try:
                devices[words[1]] = {"id": float(words[4]), "vds": float(words[7]), "vdsat": float(words[10])}
            except ValueError:
                raise FloorError(f"unparsed line of a stage run: {line!r}") from None
        elif line.startswith("node ") and len(words) == 4:
            nodes[words[1]] = float(words[3])
        elif line.startswith("quiescent = "):
            quiescent = float(words[2])
    if not devices or quiescent is None:
        raise FloorError("the stage run printed no devices or no quiescent current")
    return devices, nodes, quiescent


def run_stage(tables, variant, corner, work, timeout=300):
    """Run the output stage alone at one corner in its own folder and read it"""
    folder = Path(work) / f"{variant.name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "stage.sp"
    deck.write_text(stage_deck(tables, variant, corner))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FloorError(f"ngspice did not finish the stage run in {folder}: {error}") from None
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise FloorError(f"ngspice failed the stage run in {folder} (exit {done.returncode}): "
                         + "; ".join(errors[:3]))
    return parse_stage(done.stdout)


DIODES = ("mdp1", "mdp2", "mdn1", "mdn2")


def squeezed(devices):
    """Devices other than diodes whose |VDS| lies below VDSAT plus the slack, least slack first; a
    diode's VDS is its VGS, which keeps it in saturation whatever VDSAT the model reports"""
    short = {name: value["vds"] - value["vdsat"] for name, value in devices.items()
             if name not in DIODES and value["vds"] - value["vdsat"] < SLACK}
    return sorted(short, key=short.get)


def squeezed_text(devices):
    """The squeezed devices with their slack, or none"""
    return ", ".join(f"{name} {(devices[name]['vds'] - devices[name]['vdsat']) * 1e3:+.0f} mV"
                     for name in squeezed(devices)) or "none"


def stage_lines(variant, corner, run):
    devices, _, quiescent = run
    return [f"  {variant.name} at {corner}: quiescent {quiescent * 1e6:.2f} uA against {QUIESCENT * 1e6:g} uA "
            f"designed; below VDSAT + {SLACK * 1e3:.0f} mV: {squeezed_text(devices)}"]


def floors(spec, tables, work, log=print):
    """Every variant's paths and windows at every corner, and a direct run at each corner it names"""
    studies, runs = [], {}
    for variant in variants(spec):
        result = study(tables, variant, spec.corners, spec.supply)
        studies.append(result)
        for line in printout(result, spec.supply):
            log(line)
        for corner in named_corners(result):
            runs[(variant.name, corner)] = run_stage(tables, variant, corner, work)
            for line in stage_lines(variant, corner, runs[(variant.name, corner)]):
                log(line)
        log("")
    return studies, runs


def report(spec, studies, runs, path, command):
    """The floor tables and the direct runs as a Markdown page"""
    lines = [f"# Supply floors of the {spec.name} op-amp's output stage", "",
             f"Generated by `{command}` (padim/floors.py). Do not edit.", "",
             "Each path is the supply that it needs at the variant's densities, from the tables at each corner",
             f"(a `*` marks one above {spec.supply:g} V). The fold paths are {spec.supply:g} V plus what the top source",
             "and cascode (or the bottom source and cascode) need beyond the output device's gate voltage, so",
             f"they too must stay at or below {spec.supply:g} V. The window is the range of the output pfet's quiescent",
             "density, with the four devices of the class-AB loop scaled together, at which every path fits, above",
             "the output pfet's leakage at VSG = 0 (at ff_hot, or at the corner itself for a per-corner variant).",
             ""]
    for result in studies:
        variant = result.variant
        lines += [f"## {variant.name}", "", variant.about, "",
                  "| Role | L (um) | Density (uA/um) |", "|---|---|---|"]
        lines += [f"| {role} | {length:g} | {density * 1e6:.3g} |" for role, (length, density) in variant.devices.items()]
        lines += ["", "| Corner | " + " | ".join(PATHS) + " | Window (uA/um) |",
                  "|---|" + "---|" * (len(PATHS) + 1)]
        for corner, floors_at in result.at_base.items():
            cells = []
            for name in PATHS:
                value = floors_at.paths[name]
                cells.append("off the tables" if value is None else
                             f"{value:.3f}{' *' if value > spec.supply + 1e-12 else ''}")
            cells.append(span_text(result, corner))
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines += ["", printout(result, spec.supply)[-1].strip() + ".", ""]
        named = [corner for (name, corner) in runs if name == variant.name]
        if named:
            lines += ["The output stage alone at each named corner (`stage.sp` of the run folder):", "",
                      "| Corner | Quiescent (uA) | Below VDSAT + 50 mV |", "|---|---|---|"]
            for corner in named:
                devices, _, quiescent = runs[(variant.name, corner)]
                lines.append(f"| {corner} | {quiescent * 1e6:.2f} | {squeezed_text(devices)} |")
            lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# The translinear loop from table lookups
def looked_up_vgs(tables, role, corner, length, current, count, vds=None):
    """|VGS| of a device of count fingers at a current; a diode (vds None) has VDS = VGS"""
    density = current / (count * FINGER_W)
    value = gate(tables, role, corner, length, density, vds if vds is not None else 0.5)
    if value is None:
        raise FloorError(f"{role} at {corner}: {density * 1e6:.3g} uA/um is off the tables")
    if vds is None:
        for _ in range(3):
            value = gate(tables, role, corner, length, density, value[0])
            if value is None:
                raise FloorError(f"{role} at {corner}: the diode's bias is off the tables")
    return value[0]


def translinear_quiescent(tables, variant, corner, run):
    """The output pfet's current that the loop VSG(MPO) + VSG(MCP) = VSG(MDP1) + VSG(MDP2) gives,
    each VSG looked up at the current that the run's bias network sets in the stack and in MCP"""
    devices = run[0]
    size = variant.devices
    mean_p = math.sqrt(size["out_p"][1] * size["control_p"][1])
    diode_count = fingers(STACK, mean_p)
    stack = sum(looked_up_vgs(tables, "control_p", corner, size["control_p"][0], devices[name]["id"], diode_count)
                for name in ("mdp1", "mdp2"))
    control = looked_up_vgs(tables, "control_p", corner, size["control_p"][0], devices["mcp"]["id"],
                            fingers(CONTROL, size["control_p"][1]), devices["mcp"]["vds"])
    vsg = stack - control
    sign = kit.device(PFET).polarity
    table = tables.get(PFET, CORNERS[corner], FINGER_W)
    count = fingers(QUIESCENT, size["out_p"][1])
    try:
        density = table.lookup("ID_W", L=size["out_p"][0], VGS=sign * vsg, VDS=sign * devices["mpo"]["vds"], VSB=0.0)
    except TableError as error:
        raise FloorError(f"MPO at {corner}: |VGS| {vsg:.3f} V is off the tables: {error}") from None
    return float(density) * count * FINGER_W, vsg
