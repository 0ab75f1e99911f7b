"""Lookup tables against direct runs and hand values"""

import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ngspice import KIT_LIB, ROOT, models, run_deck
from padim import kit
from padim.table import Table, TableError, TableSet, open_table

THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19   # kT/q at 27 C
WIDTH = 5.0
CI_CORNERS = ("tt27", "ss-40", "ff125", "sf-40", "fs-40")


def polarity(device):
    return kit.device(device).polarity


# Off-grid points: the geometric middle of each step of the L grid with every VGS, and VDS and
# VSB stepping through their own lists, every value between two grid values. The 5 nm steps at
# the kit's bin edges are left out, because no L on the 5 nm layout grid lies inside them.
def middle_lengths(device):
    lengths = kit.device(device).lengths
    return tuple(round(math.sqrt(low * high), 4) for low, high in zip(lengths, lengths[1:])
                 if high - low > 0.0051)


LENGTHS = {device: middle_lengths(device) for device in kit.DEVICES}
GATES = (0.26, 0.33, 0.41, 0.52, 0.64, 0.77, 0.88, 0.99, 1.09)
DRAINS = (0.12, 0.23, 0.37, 0.48, 0.61, 0.74, 0.86, 0.93, 1.07)
BODIES = (0.04, 0.13, 0.27, 0.36)
QUANTITIES = ("ID", "GM", "GDS")
DIRECT_CORNERS = ("tt27", "ss-40", "ff125")

def off_grid_points(device):
    sign = polarity(device)
    points = []
    for row, length in enumerate(LENGTHS[device]):
        for column, gate in enumerate(GATES):
            drain = DRAINS[(4 * row + column) % len(DRAINS)]
            body = BODIES[(row + column) % len(BODIES)]
            points.append((length, sign * gate, sign * drain, sign * body))
    return points


def check_off_grid(table, points):
    """Fail on a point that sits on a grid value or outside the grid"""
    for axis_index, name in enumerate(("L", "VGS", "VDS", "VSB")):
        axis = table.axes[name]
        for point in points:
            value = point[axis_index]
            if not min(axis) < value < max(axis) or np.min(np.abs(axis - value)) < 1e-6:
                pytest.fail(f"{name} = {value:g} of a test point is not between two grid values")


def point_deck(device, corner, points):
    dev = kit.device(device)
    section = kit.corner(corner)
    lines = [f"{dev.name}, one finger of {WIDTH:g} um at {len(points)} bias points, {corner}",
             models(section.process),
             f".temp {section.temp}"]

    # One device a point, each with its own sources and the source at ground
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{index} g{index} 0 dc {vgs:g}",
                  f"vd{index} d{index} 0 dc {vds:g}",
                  f"vb{index} b{index} 0 dc {-vsb:g}",
                  f"xm{index} d{index} g{index} 0 b{index} {dev.model} w={WIDTH:g} l={length:g} "
                  f"nf=1 mult=1 m=1"]
    lines += [".control", "op"]
    for index in range(len(points)):
        parameter = f"@m.xm{index}.m{dev.model}"
        lines += [f"let id_{index} = abs(i(vd{index}))",
                  f"let gm_{index} = {parameter}[gm]",
                  f"let gds_{index} = {parameter}[gds]"]
        lines += [f'echo "{name}_{index} = $&{name}_{index}"' for name in ("id", "gm", "gds")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@functools.cache
def direct_points(device, corner):
    """ID, gm and gds of every off-grid point from one ngspice run"""
    points = off_grid_points(device)
    figures = run_deck(point_deck(device, corner, points), f"points_{device}_{corner}")
    return {quantity: np.array([figures[f"{quantity.lower()}_{index}"][0]
                                for index in range(len(points))])
            for quantity in QUANTITIES}


def interpolation_cases():
    for device in kit.DEVICES:
        for corner in DIRECT_CORNERS:
            for quantity in QUANTITIES:
                yield pytest.param(device, corner, quantity, id=f"{device}-{corner}-{quantity}")


@pytest.mark.parametrize("device,corner,quantity", list(interpolation_cases()))
def test_interpolation_against_ngspice(table_folder, device, corner, quantity):
    table = open_table(table_folder, device, corner, WIDTH)
    points = off_grid_points(device)
    check_off_grid(table, points)
    length, vgs, vds, vsb = np.array(points).T
    looked_up = table.lookup(quantity, L=length, VGS=vgs, VDS=vds, VSB=vsb)
    direct = direct_points(device, corner)[quantity]
    errors = np.abs(looked_up / direct - 1)
    median = float(np.median(errors))
    worst = int(np.argmax(errors))
    print(f"  {device} {corner} {quantity} at {len(points)} off-grid points: median error "
          f"{median * 100:.2f} %, largest {errors[worst] * 100:.2f} % at L = {length[worst]:g} um, "
          f"VGS = {vgs[worst]:g} V, VDS = {vds[worst]:g} V, VSB = {vsb[worst]:g} V "
          f"(table {looked_up[worst]:.4g}, ngspice {direct[worst]:.4g})")
    assert median <= 0.01
    assert errors[worst] <= 0.05


# L grid against the kit's model bins

def kit_length_edges(dev):
    """L edges in um of the kit's bins of one device, read from its model file"""
    text = (KIT_LIB.parent / "continuous" / "models_fet.spice").read_text()
    subcircuit = re.search(rf"^\.subckt\s+{dev.model}\s.*?^\.ends", text, re.M | re.S)
    model = re.search(r"^M\S+\s+d\s+g\s+s\s+b\s+(\S+)", subcircuit.group(0), re.M | re.I).group(1)
    bins = re.findall(rf"^\.model\s+{model}\.\d+\s+\w+\s*\n\+\s*level\s*=\s*\S+\s+"
                      r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)", text, re.M)
    return model, sorted({round(float(edge) * 1e6, 4) for pair in bins for edge in pair})


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_length_grid_holds_bin_edges(device):
    dev = kit.device(device)
    model, edges = kit_length_edges(dev)
    inside = [edge for edge in edges if dev.lengths[0] < edge < dev.lengths[-1]]
    print(f"  {device}: {model} has L edges {', '.join(f'{edge:g}' for edge in edges)} um; "
          f"grid {', '.join(f'{length:g}' for length in dev.lengths)} um")
    assert len(inside) >= 5
    for edge in inside:
        assert any(abs(length - edge) < 1e-9 for length in dev.lengths), f"no L = {edge:g}"
        assert any(abs(length - edge - 0.005) < 1e-9 for length in dev.lengths), \
            f"no L = {edge + 0.005:g}"


# gm/ID in weak inversion against the table's own subthreshold slope

@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_weak_inversion_gm_id_against_slope(table_folder, device):
    sign = polarity(device)
    table = open_table(table_folder, device, "tt27", WIDTH)
    where = {"L": 1.0, "VDS": sign * 0.6, "VSB": 0.0}
    vgs = table.lookup_vgs(ID_W=1e-9, **where)

    # Take n from ln ID 25 mV either side
    below = table.lookup("ID", VGS=vgs - sign * 0.025, **where)
    above = table.lookup("ID", VGS=vgs + sign * 0.025, **where)
    slope = 0.05 / (THERMAL * math.log(above / below))
    gm_id = table.lookup("GM_ID", VGS=vgs, **where)
    hand = 1 / (slope * THERMAL)
    print(f"  {device} at 1 nA/um, L = 1 um: VGS {vgs:.4f} V, n = {slope:.3f} from the ID slope, "
          f"1/(n UT) = {hand:.2f} 1/V, table gm/ID {gm_id:.2f} 1/V")
    assert 1.1 < slope < 2.0
    assert gm_id == pytest.approx(hand, rel=0.03)


# Forced current and four fingers, both devices in one run

FORCED_DENSITY = 1e-6     # A/um
FINGERS = 4
FINGER_BIAS = {"nfet_01v8_lvt": (1.0, 0.6, 0.6), "pfet_01v8_lvt": (1.0, -0.7, -0.6)}
FINGER_TOLERANCE = 0.02

# ngspice without HSPICE compatibility, as padim and these tests run it, picks the model bin of an
# nf device by its whole W, so W = 20 um with nf = 4 takes the W >= 7 um bin while one 5 um finger
# takes the 3 to 5 um bin. With the kit's spinit (ngbehavior=hsa) both give the same figures.
FINGER_MISSES = {
    ("nfet_01v8_lvt", "GDS"): "table 15.05 % above the nf = 4 device; bound 2 %",
    ("pfet_01v8_lvt", "ID"): "table 5.84 % above the nf = 4 device; bound 2 %",
    ("pfet_01v8_lvt", "GDS"): "table 20.32 % above the nf = 4 device; bound 2 %",
}


def bench_deck():
    lines = ["forced current and four-finger devices at tt27", models("tt"), ".temp 27"]
    for device, dev in kit.DEVICES.items():
        tag = device[0]
        sign = dev.polarity

        # Force ID through the source with the gate at 0 V, the bulk on the source and VDS held
        current = FORCED_DENSITY * WIDTH
        nodes = f"s{tag} 0" if sign > 0 else f"0 s{tag}"
        lines += [f"vg{tag} g{tag} 0 dc 0",
                  f"i{tag} {nodes} dc {current:g}",
                  f"e{tag} d{tag} x{tag} s{tag} 0 1",
                  f"vx{tag} x{tag} 0 dc {sign * 0.6:g}",
                  f"xf{tag} d{tag} g{tag} s{tag} s{tag} {dev.model} w={WIDTH:g} l=1 nf=1 "
                  "mult=1 m=1"]

        # One device of four fingers, and four one-finger devices as the schematics give them
        length, vgs, vds = FINGER_BIAS[device]
        lines += [f"vq{tag} q{tag} 0 dc {vgs:g}",
                  f"vm{tag} m{tag} 0 dc {vds:g}",
                  f"vo{tag} o{tag} 0 dc {vds:g}",
                  f"xm{tag} m{tag} q{tag} 0 0 {dev.model} w={FINGERS * WIDTH:g} l={length:g} "
                  f"nf={FINGERS} mult=1 m=1",
                  f"xo{tag} o{tag} q{tag} 0 0 {dev.model} w={WIDTH:g} l={length:g} nf=1 "
                  f"mult={FINGERS} m={FINGERS}"]

    lines += [".control", "op"]
    for device, dev in kit.DEVICES.items():
        tag = device[0]
        lines += [f"let vgs_{tag} = -v(s{tag})", f"let forced_{tag} = abs(i(vx{tag}))"]
        for name, source in (("nf", "m"), ("mult", "o")):
            parameter = f"@m.x{source}{tag}.m{dev.model}"
            lines += [f"let id_{name}_{tag} = abs(i(v{source}{tag}))",
                      f"let gm_{name}_{tag} = {parameter}[gm]",
                      f"let gds_{name}_{tag} = {parameter}[gds]"]
        names = ["vgs", "forced"] + [f"{quantity}_{name}" for name in ("nf", "mult")
                                     for quantity in ("id", "gm", "gds")]
        lines += [f'echo "{name}_{tag} = $&{name}_{tag}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@functools.cache
def bench_figures():
    return {name: values[0] for name, values in run_deck(bench_deck(), "bench_tt27").items()}


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_vgs_at_forced_current(table_folder, device):
    sign = polarity(device)
    tag = device[0]
    table = open_table(table_folder, device, "tt27", WIDTH)
    where = {"L": 1.0, "VDS": sign * 0.6, "VSB": 0.0}
    vgs = table.lookup_vgs(ID_W=FORCED_DENSITY, **where)
    doubled = table.lookup_vgs(ID_W=2 * FORCED_DENSITY, **where)
    figures = bench_figures()
    print(f"  {device} at {FORCED_DENSITY * 1e6:g} uA/um, L = 1 um: table VGS {vgs:.4f} V, "
          f"ngspice {figures[f'vgs_{tag}']:.4f} V at {figures[f'forced_{tag}'] * 1e6:.3f} uA; "
          f"twice the current needs {doubled:.4f} V")
    assert figures[f"forced_{tag}"] == pytest.approx(FORCED_DENSITY * WIDTH, rel=1e-3)
    assert sign * vgs > 0
    assert vgs == pytest.approx(figures[f"vgs_{tag}"], abs=0.003)
    assert abs(doubled - vgs) > 4 * 0.003


def finger_cases():
    for device in kit.DEVICES:
        for quantity in QUANTITIES:
            reason = FINGER_MISSES.get((device, quantity))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)
                     ] if reason else []
            yield pytest.param(device, quantity, marks=marks, id=f"{device}-{quantity}")


@pytest.mark.parametrize("device,quantity", list(finger_cases()))
def test_four_fingers_against_one_device(table_folder, device, quantity):
    length, vgs, vds = FINGER_BIAS[device]
    table = open_table(table_folder, device, "tt27", WIDTH)
    looked_up = table.lookup(quantity, L=length, VGS=vgs, VDS=vds, fingers=FINGERS)
    direct = bench_figures()[f"{quantity.lower()}_nf_{device[0]}"]
    print(f"  {device} {quantity} at L = {length:g} um, VGS = {vgs:g} V, VDS = {vds:g} V: "
          f"table with fingers = {FINGERS} {looked_up:.4g}, one device of W = "
          f"{FINGERS * WIDTH:g} um and nf = {FINGERS} {direct:.4g} "
          f"({(looked_up / direct - 1) * 100:+.2f} %)")
    assert looked_up == pytest.approx(direct, rel=FINGER_TOLERANCE)


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_four_fingers_against_parallel_devices(table_folder, device):
    length, vgs, vds = FINGER_BIAS[device]
    table = open_table(table_folder, device, "tt27", WIDTH)
    for quantity in QUANTITIES:
        looked_up = table.lookup(quantity, L=length, VGS=vgs, VDS=vds, fingers=FINGERS)
        direct = bench_figures()[f"{quantity.lower()}_mult_{device[0]}"]
        print(f"  {device} {quantity}: table with fingers = {FINGERS} {looked_up:.4g}, "
              f"W = {WIDTH:g} um with m = {FINGERS} {direct:.4g} "
              f"({(looked_up / direct - 1) * 100:+.3f} %)")
        assert looked_up == pytest.approx(direct, rel=0.001)


# Finger widths

@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_finger_widths_differ(table_folder, device):
    sign = polarity(device)
    where = {"L": 1.0, "VGS": sign * 0.7, "VDS": sign * 0.6}
    density, gain = {}, {}
    for width in (1.0, 5.0):
        table = open_table(table_folder, device, "tt27", width)
        density[width] = table.lookup("ID_W", **where)
        gain[width] = table.lookup("GM_GDS", **where)
        print(f"  {device} {width:g} um fingers at L = 1 um, |VGS| = 0.7 V, |VDS| = 0.6 V: "
              f"ID/W {density[width] * 1e6:.3f} uA/um, gm/gds {gain[width]:.1f}")
    changes = [abs(density[1.0] / density[5.0] - 1), abs(gain[1.0] / gain[5.0] - 1)]
    print(f"  1 um against 5 um: ID/W {changes[0] * 100:.1f} %, gm/gds {changes[1] * 100:.1f} %")
    assert max(changes) > 0.05


def test_wide_table_refuses_narrow_lookup(table_folder, tmp_path):
    path = table_folder / "nfet_01v8_lvt_tt27_w5.npz"
    with pytest.raises(TableError) as refused:
        Table(path, "nfet_01v8_lvt", finger_w=1.0)
    print(f"  5 um table asked for 1 um: {refused.value}")
    assert "5 um" in str(refused.value) and "1 um" in str(refused.value)

    # Copy the 5 um table under the 1 um name
    shutil.copy(path, tmp_path / "nfet_01v8_lvt_tt27_w1.npz")
    with pytest.raises(TableError) as refused:
        open_table(tmp_path, "nfet_01v8_lvt", "tt27", 1.0)
    print(f"  5 um table under the 1 um name: {refused.value}")
    assert "5 um" in str(refused.value) and "1 um" in str(refused.value)


# Slowest corner

SLOWEST = {"nfet_01v8_lvt": "fs-40", "pfet_01v8_lvt": "sf-40"}


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_slowest_corner(table_folder, device):
    where = {"L": 1.0, "ID_W": 1e-8, "VDS": polarity(device) * 0.6}
    answers = []
    for corners in (CI_CORNERS, CI_CORNERS[::-1]):
        slowest, needed = TableSet(table_folder, device, WIDTH, corners).slowest(**where)
        print(f"  {device} at 10 nA/um, L = 1 um, corners {' '.join(corners)}: slowest {slowest}; "
              + ", ".join(f"{name} {value:.4f} V" for name, value in needed.items()))
        answers.append((slowest, needed))
    assert answers[0][0] == answers[1][0] == SLOWEST[device]
    assert answers[0][1] == answers[1][1]


# Charts

def plot(table_folder, out, corners):
    command = [sys.executable, "-m", "padim.cli", "plot", "--tables", str(table_folder),
               "--device", "nfet_01v8_lvt", "--width", "5", "--corners", *corners,
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT,
                            env={**os.environ, "MPLCONFIGDIR": str(out / "mpl")})
    print(f"  padim plot --corners {' '.join(corners)}: exit {result.returncode}, "
          f"{result.stdout.strip()} {result.stderr.strip()}")
    assert result.returncode == 0
    written = [line.removeprefix("wrote ") for line in result.stdout.splitlines()
               if line.startswith("wrote ")]
    assert len(written) == 1
    return written[0]


@pytest.mark.parametrize("corners", [("tt27",), ("tt27", "ss-40", "ff125")])
def test_plot_writes_png(table_folder, tmp_path, corners):
    path = plot(table_folder, tmp_path, corners)
    data = Path(path).read_bytes()
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    print(f"  {path}: {len(data)} bytes, {width} x {height} pixels")
    assert path.startswith(str(tmp_path))
    assert all(corner in path for corner in corners)
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) > 20000 and width > 1000 and height > 300


# Capacitances against the admittances of an AC run

def admittance_deck(device, length, vgs, vds):
    """One finger at a bias, driven in turn at its gate, drain and source at 1 MHz"""
    dev = kit.device(device)
    lines = [f"{dev.name} admittances", models("tt"), ".temp 27",
             f"vg g 0 dc {vgs:g} ac 0", f"vd d 0 dc {vds:g} ac 0", "vs s 0 dc 0 ac 0",
             f"xm d g s 0 {dev.model} w={WIDTH:g} l={length:g} nf=1 mult=1 m=1", ".control"]
    for terminal in ("g", "d", "s"):
        lines += [f"alter v{terminal} ac=1", "ac lin 1 1e6 1e6"]
        for into in ("g", "d", "s"):
            # The current into the device is the one that leaves each source's positive node
            lines += [f"let c_{into}{terminal} = -imag(i(v{into})) / (2 * pi * 1e6)",
                      f'echo "c_{into}{terminal} = $&c_{into}{terminal}"']
        lines += [f"alter v{terminal} ac=0", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_capacitances_against_ac_admittances(table_folder, device):
    sign = polarity(device)
    length, vgs, vds = 1.0, 0.55, 0.6
    table = open_table(table_folder, device, "tt27", WIDTH)
    point = table.operating_point(L=length, VGS=sign * vgs, VDS=sign * vds, VSB=0.0)
    figures = run_deck(admittance_deck(device, length, sign * vgs, sign * vds), f"admittance_{device}")
    # d(charge into a terminal)/d(voltage at a terminal), as the node equations of padim.smallsignal take them
    expected = {
        "gg": point["CGG"] + point["CGDO"] + point["CGSO"],
        "dg": point["CDG"] - point["CGDO"],
        "sg": point["CSG"] - point["CGSO"],
        "dd": point["CDD"] + point["CJD"] + point["CGDO"],
        "gd": -point["CGD"] - point["CGDO"],
        "ss": point["CSS"] + point["CJS"] + point["CGSO"],
        "gs": -point["CGS"] - point["CGSO"],
    }
    scale = point["CGG"]
    for key, value in expected.items():
        direct = figures[f"c_{key}"][0]
        print(f"  {device} C_{key}: table {value * 1e15:8.4f} fF, AC run {direct * 1e15:8.4f} fF")
        assert value == pytest.approx(direct, abs=0.01 * scale), key
    # The nfet's overlaps are a sixth of its drain-gate path, so a table without them would fail
    # here; the pfet's are near 0.1 fF a finger
    if device == "nfet_01v8_lvt":
        assert point["CGDO"] > 0.1 * abs(point["CDG"])
