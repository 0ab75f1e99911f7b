"""Chop clock: the RTL's own testbench, a planted fault and the XSPICE clock edge by edge"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "chop_clock.v"
TESTBENCH = ROOT / "rtl" / "chop_clock_tb.v"
INCLUDE = ROOT / "benches" / "chop_clock.inc"
FAULT = ROOT / "tests" / "faults" / "chop_clock_ph_overlap.patch"
PHASES = ("ph1", "ph2", "pm1", "pm2")
VDD = 1.2
TIMEOUT = 120

# The DAC's 50 % point lags its digital edge by half of the 1 ns ramp, and the gates add 1 ps
# each. One ramp of tolerance holds that lag with 0.5 ns to spare and stays under half of the
# shortest gap between two edges of a change in every case below (2.5 ns), so edges that agree
# within it also keep their order.
TOLERANCE_NS = 1.0

# A settled level lies beyond 10 % or 90 % of VDD. Every edge must pass between the two within
# the ramp and two of the deck's 0.5 ns steps.
EDGE_LIMIT_NS = 2.0

# Cases of the clock: the .param lines of the XSPICE deck, and the testbench's parameters. The
# master period is one that counts every edge of the case.
CASES = {
    "nominal": (dict(fchop="50k", tdead="20n", toverlap="10n"),
                dict(MASTER_NS=5.0, PERIOD_NS=20000.0, DEAD_NS=20.0, OVERLAP_NS=10.0)),
    "dead_5ns": (dict(fchop="50k", tdead="5n", toverlap="10n"),
                 dict(MASTER_NS=2.5, PERIOD_NS=20000.0, DEAD_NS=5.0, OVERLAP_NS=10.0)),
    "dead_0": (dict(fchop="50k", tdead="0", toverlap="10n"),
               dict(MASTER_NS=5.0, PERIOD_NS=20000.0, DEAD_NS=0.0, OVERLAP_NS=10.0)),
    "chop_100khz": (dict(fchop="100k", tdead="20n", toverlap="10n"),
                    dict(MASTER_NS=5.0, PERIOD_NS=10000.0, DEAD_NS=20.0, OVERLAP_NS=10.0)),
}
PERIODS = 3


class ClockError(RuntimeError):
    pass


def tool(name):
    """The path of a program; a missing one fails the test"""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run(command, cwd):
    print("  running: " + " ".join(str(part) for part in command), flush=True)
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                          timeout=TIMEOUT)


# Icarus runs

def simulate_rtl(folder, rtl=RTL, testbench=TESTBENCH, **parameters):
    """Compile and run the testbench; a compile failure raises, the run's result is returned"""
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pchop_clock_tb.{name}={value}" for name, value in parameters.items()]
    compiled = run([tool("iverilog"), "-g2012", *overrides, "-o", folder / "chop_clock_tb.vvp",
                    testbench, rtl], folder)
    if compiled.returncode != 0:
        raise ClockError(f"iverilog failed (exit {compiled.returncode}): {compiled.stderr.strip()}")
    result = run([tool("vvp"), "-n", folder / "chop_clock_tb.vvp"], folder)
    output = result.stdout + result.stderr
    (folder / "chop_clock_tb.log").write_text(output)
    for line in output.splitlines():
        if not line.startswith("edge "):
            print("    " + line)
    return result.returncode, output


def verdict(returncode, output):
    """PASS or FAIL from the testbench's last line and vvp's exit code, which must agree"""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        raise ClockError("the testbench printed nothing")
    if lines[-1].startswith("PASS:"):
        if returncode != 0:
            raise ClockError(f"the testbench printed PASS but vvp exited with {returncode}")
        return "PASS"
    if len(lines) >= 2 and re.match(r"FATAL: \S+: FAIL: ", lines[-2]) and \
            lines[-1].strip().startswith("Time:"):
        if returncode != 1:
            raise ClockError(f"the testbench printed FAIL but vvp exited with {returncode}")
        return "FAIL"
    raise ClockError(f"the testbench ended without a verdict (exit {returncode}): "
                     + " ".join(lines[-2:]))


def rtl_edges(output):
    """Initial level and (time in ns, level) of every edge of each phase from the testbench"""
    phases = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("initial", "edge"):
            continue
        if words[0] == "initial":
            if len(words) != 3 or words[1] not in PHASES or words[2] not in ("0", "1"):
                raise ClockError(f"unparsed line {line!r}")
            if words[1] in phases:
                raise ClockError(f"{words[1]} has two initial levels")
            phases[words[1]] = (int(words[2]), [])
            continue
        match = re.fullmatch(r"edge (ph1|ph2|pm1|pm2) ([01]) (\d+\.\d+)", line.strip())
        if not match:
            raise ClockError(f"unparsed line {line!r}")
        if match.group(1) not in phases:
            raise ClockError(f"{match.group(1)} has an edge before its initial level")
        phases[match.group(1)][1].append((float(match.group(3)), int(match.group(2))))
    return checked_phases(phases, "the testbench")


def checked_phases(phases, source):
    missing = [phase for phase in PHASES if phase not in phases]
    if missing:
        raise ClockError(f"{source} gives no level of {', '.join(missing)}")
    for phase, (initial, edges) in phases.items():
        level = initial
        for time, new in edges:
            if new == level:
                raise ClockError(f"{source}: {phase} goes to {new} at {time:.3f} ns, where it already is")
            level = new
    return phases


# XSPICE runs

def xspice_deck(parameters, data, stop_ns, include=INCLUDE):
    lines = ["Chop clock alone", f".param vdd={VDD}", f".include {include}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [".control", "set num_threads=1", "setseed 1",
              # Keep the step within half the 1 ns DAC ramp, so that two points lie on every ramp
              f"tran 0.5n {stop_ns}n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(f"v({phase})" for phase in PHASES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_xspice(folder, parameters, stop_ns, include=INCLUDE):
    """Run the include alone in its own folder and return the data file's path"""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "chop_clock_alone.sp"
    data = folder / "chop_clock.txt"
    deck.write_text(xspice_deck(parameters, data.name, stop_ns, include))
    result = run([tool("ngspice"), "-b", deck.name], folder)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise ClockError(f"ngspice failed (exit {result.returncode}): " + "; ".join(errors[:5]))
    return data


def xspice_edges(path, vdd=VDD):
    """Initial level and 50 % crossings (time in ns, level) of each phase from wrdata's file"""
    if not path.is_file():
        raise ClockError(f"{path} is missing")
    rows = path.read_text().splitlines()
    if not rows:
        raise ClockError(f"{path} is empty")
    header = rows[0].split()
    expected = ["time"] + [f"v({phase})" for phase in PHASES]
    if header != expected:
        raise ClockError(f"{path} has the columns {header}, not {expected}")
    times, columns = [], [[] for _ in PHASES]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ClockError(f"{path} line {number} is not numbers: {row!r}") from None
        if len(values) != len(expected):
            raise ClockError(f"{path} line {number} has {len(values)} columns, not {len(expected)}")
        time = values[0] * 1e9
        if times and time <= times[-1]:
            raise ClockError(f"{path} line {number}: time {values[0]} s does not increase")
        times.append(time)
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(times) < 2:
        raise ClockError(f"{path} holds {len(times)} points")
    phases = {phase: crossings(phase, times, column, vdd) for phase, column in zip(PHASES, columns)}
    return checked_phases(phases, str(path))


def crossings(phase, times, values, vdd):
    """Every edge as its interpolated 50 % crossing; an edge must run from one settled level to
    the other within EDGE_LIMIT_NS, and a level between the two may last no longer"""
    low, high, middle = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd

    def settled(value):
        return 0 if value <= low else 1 if value >= high else None

    level = settled(values[0])
    if level is None:
        raise ClockError(f"{phase} starts at {values[0]:.3f} V, between the two levels")
    initial, edges = level, []
    last = 0
    for index in range(1, len(values)):
        now = settled(values[index])
        if now is None:
            if times[index] - times[last] > EDGE_LIMIT_NS:
                raise ClockError(f"{phase} stays between the levels after {times[last]:.3f} ns")
            continue
        if now != level:
            if times[index] - times[last] > EDGE_LIMIT_NS:
                raise ClockError(f"{phase} takes {times[index] - times[last]:.3f} ns to change "
                                 f"after {times[last]:.3f} ns")
            found = []
            for k in range(last, index):
                a, b = values[k] - middle, values[k + 1] - middle
                if (a < 0) != (b < 0):
                    found.append(times[k] + (times[k + 1] - times[k]) * a / (a - b))
            if len(found) != 1:
                raise ClockError(f"{phase} crosses half of VDD {len(found)} times near "
                                 f"{times[last]:.3f} ns")
            edges.append((found[0], now))
            level = now
        elif index - last > 1:
            raise ClockError(f"{phase} leaves {level} and returns near {times[last]:.3f} ns")
        last = index
    if last != len(values) - 1:
        raise ClockError(f"{phase} ends between the levels")
    return initial, edges


# Edge by edge

def least_gap(phases):
    """Shortest time between two edges of the RTL that do not coincide"""
    times = sorted(time for _, edges in phases.values() for time, _ in edges)
    gaps = [b - a for a, b in zip(times, times[1:]) if b - a > 1e-6]
    return min(gaps) if gaps else float("inf")


def compare(rtl, xspice, tolerance=TOLERANCE_NS):
    """Match every edge of each phase; raise on a missing or extra edge, a level that differs or
    a time beyond the tolerance, and return the largest difference as (ns, phase, edge number)"""
    gap = least_gap(rtl)
    if tolerance >= gap / 2:
        raise ClockError(f"a tolerance of {tolerance} ns does not keep the order of edges "
                         f"{gap:.3f} ns apart")
    worst = (0.0, None, None)
    for phase in PHASES:
        rtl_initial, rtl_list = rtl[phase]
        xspice_initial, xspice_list = xspice[phase]
        if rtl_initial != xspice_initial:
            raise ClockError(f"{phase} starts at {xspice_initial} in XSPICE and at {rtl_initial} "
                             f"in the RTL")
        for number, (expected, got) in enumerate(zip(rtl_list, xspice_list), start=1):
            if expected[1] != got[1]:
                raise ClockError(f"{phase} edge {number} goes to {got[1]} in XSPICE and to "
                                 f"{expected[1]} in the RTL")
            difference = got[0] - expected[0]
            if abs(difference) > tolerance:
                raise ClockError(f"{phase} edge {number} at {got[0]:.3f} ns in XSPICE and "
                                 f"{expected[0]:.3f} ns in the RTL, {difference:+.3f} ns apart")
            if abs(difference) > abs(worst[0]):
                worst = (difference, phase, number)
        if len(rtl_list) != len(xspice_list):
            kind = "missing" if len(xspice_list) < len(rtl_list) else "extra"
            longer = xspice_list if kind == "extra" else rtl_list
            time = longer[min(len(rtl_list), len(xspice_list))][0]
            raise ClockError(f"{phase} has {len(xspice_list)} edges in XSPICE and "
                             f"{len(rtl_list)} in the RTL, the first {kind} one at {time:.3f} ns")
    return worst


def run_case(folder, name):
    parameters, testbench = CASES[name]
    print(f"case {name}: XSPICE {parameters}, RTL {testbench}", flush=True)
    code, output = simulate_rtl(folder / "rtl", **testbench, PERIODS=PERIODS)
    assert verdict(code, output) == "PASS"
    data = simulate_xspice(folder / "xspice", parameters, PERIODS * testbench["PERIOD_NS"])
    return rtl_edges(output), xspice_edges(data)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("chop_clock_nominal"), "nominal")


# The testbench on the RTL

def measured(output, name):
    match = re.search(rf"^measured {name} (\S+) to (\S+) ns", output, re.M)
    if not match:
        raise ClockError(f"the testbench printed no {name}")
    return float(match.group(1)), float(match.group(2))


def test_rtl_passes(tmp_path):
    code, output = simulate_rtl(tmp_path)
    assert verdict(code, output) == "PASS"
    assert measured(output, "period") == (20000.0, 20000.0)
    assert measured(output, "dead time") == (20.0, 20.0)
    assert measured(output, "overlap") == (10.0, 10.0)
    phases = rtl_edges(output)
    print("  edges: " + ", ".join(f"{phase} {len(phases[phase][1])}" for phase in PHASES))
    assert all(len(phases[phase][1]) == 2 * PERIODS for phase in PHASES)


def copy_rtl(folder):
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    for source in (RTL, TESTBENCH):
        shutil.copy(source, copy / "rtl" / source.name)
    return copy


def test_planted_fault_fails(tmp_path):
    copy = copy_rtl(tmp_path)
    print(f"  patch {FAULT.name}", flush=True)
    with FAULT.open() as patch_text:
        patched = subprocess.run([tool("patch"), "-p1", "--forward", "-d", str(copy)],
                                 stdin=patch_text, capture_output=True, text=True, timeout=TIMEOUT)
    print("  " + patched.stdout.strip())
    assert patched.returncode == 0, patched.stderr
    assert copy.joinpath("rtl", "chop_clock.v").read_text() != RTL.read_text()
    code, output = simulate_rtl(tmp_path / "run", rtl=copy / "rtl" / "chop_clock.v",
                                testbench=copy / "rtl" / "chop_clock_tb.v")
    assert verdict(code, output) == "FAIL"
    assert "ph1 and ph2 both high" in output
    assert re.search(r"ph[12] rises 20\.000 ns before ph[12] falls", output)


def test_pm_gap_fails(tmp_path):
    copy = copy_rtl(tmp_path)
    path = copy / "rtl" / "chop_clock.v"
    text = path.read_text()
    good = ("pm1 <= delayed_square(count_next, PM_MAKE) || delayed_square(count_next, PM_BREAK);",
            "pm2 <= !(delayed_square(count_next, PM_MAKE) && delayed_square(count_next, PM_BREAK));")
    gap = ("pm1 <= delayed_square(count_next, PM_MAKE) && delayed_square(count_next, PM_BREAK);",
           "pm2 <= !(delayed_square(count_next, PM_MAKE) || delayed_square(count_next, PM_BREAK));")
    for old, new in zip(good, gap):
        assert text.count(old) == 1, f"{old} is not in {RTL.name}"
        text = text.replace(old, new)
    path.write_text(text)
    print("  PM1 and PM2 made break-before-make in a copy")
    code, output = simulate_rtl(tmp_path / "run", rtl=path)
    assert verdict(code, output) == "FAIL"
    assert "pm1 and pm2 both low in" in output


# The testbench expects one master period more or less than the clock gives, or 2 ps more or
# less, which fails, or 0.5 ps more or less, which passes. The clock refuses an odd DIVIDE, so
# the period is held at 4000 master periods and the testbench's expectation moves. A period
# expected 0.5 ps long would move the expected start of the sixth change by 2.75 ps, so the
# period has no passing case.
@pytest.mark.parametrize("parameters,expected", [
    (dict(DEAD_NS=25.0, DEAD=4), "dead time 20.000 ns, not 25.000 ns"),
    (dict(DEAD_NS=15.0, DEAD=4), "dead time 20.000 ns, not 15.000 ns"),
    (dict(DEAD_NS=20.002, DEAD=4), "dead time 20.000 ns, not 20.002 ns"),
    (dict(DEAD_NS=19.998, DEAD=4), "dead time 20.000 ns, not 19.998 ns"),
    (dict(DEAD_NS=20.0005, DEAD=4), None),
    (dict(DEAD_NS=19.9995, DEAD=4), None),
    (dict(OVERLAP_NS=15.0, OVERLAP=2), "overlap 10.000 ns, not 15.000 ns"),
    (dict(OVERLAP_NS=5.0, OVERLAP=2), "overlap 10.000 ns, not 5.000 ns"),
    (dict(OVERLAP_NS=10.002, OVERLAP=2), "overlap 10.000 ns, not 10.002 ns"),
    (dict(OVERLAP_NS=9.998, OVERLAP=2), "overlap 10.000 ns, not 9.998 ns"),
    (dict(OVERLAP_NS=9.9995, OVERLAP=2), None),
    (dict(PERIOD_NS=20005.0, DIVIDE=4000), "period 20000.000 ns, not 20005.000 ns"),
    (dict(PERIOD_NS=19995.0, DIVIDE=4000), "period 20000.000 ns, not 19995.000 ns"),
    (dict(PERIOD_NS=20000.002, DIVIDE=4000), "period 20000.000 ns, not 20000.002 ns"),
])
def test_testbench_limits(tmp_path, parameters, expected):
    code, output = simulate_rtl(tmp_path, **parameters)
    if expected is None:
        assert verdict(code, output) == "PASS"
    else:
        assert verdict(code, output) == "FAIL"
        assert expected in output


@pytest.mark.parametrize("parameters,message", [
    (dict(DEAD=3), "both be even or both be odd"),
    (dict(DIVIDE=4001), "DIVIDE must be even, not 4001"),
    (dict(DEAD=4, OVERLAP=0), "OVERLAP at least 1"),
    (dict(DIVIDE=8), "must end within its half period"),
])
def test_clock_refuses_parameters(tmp_path, parameters, message):
    code, output = simulate_rtl(tmp_path, **parameters)
    with pytest.raises(ClockError) as caught:
        verdict(code, output)
    print(f"  {caught.value}")
    assert message in str(caught.value)


@pytest.mark.parametrize("output,code", [
    ("", 0),
    ("edge ph1 1 5.000\n", 0),
    ("PASS: chop_clock\n", 1),
    ("FATAL: chop_clock_tb.v:1: FAIL: x\n       Time: 1  Scope: chop_clock_tb\n", 0),
    ("PASS: chop_clock\nsomething after it\n", 0),
    ("FATAL: chop_clock_tb.v:1: FAIL: x\n", 1),
])
def test_verdict_refuses_garbled_runs(output, code):
    with pytest.raises(ClockError) as caught:
        verdict(code, output)
    print(f"  {caught.value}")


@pytest.mark.parametrize("output", [
    "initial ph1 0\ninitial ph2 1\ninitial pm1 0\n",
    "initial ph1 0\ninitial ph2 1\ninitial pm1 0\ninitial pm2 1\nedge ph1 1 5x.000\n",
    "initial ph1 0\ninitial ph2 1\ninitial pm1 0\ninitial pm2 1\nedge ph1 0 5.000\n",
    "initial ph1 0\ninitial ph1 1\ninitial ph2 1\ninitial pm1 0\ninitial pm2 1\n",
    "edge ph1 1 5.000\ninitial ph1 0\ninitial ph2 1\ninitial pm1 0\ninitial pm2 1\n",
])
def test_rtl_listrefuse_garbled_lines(output):
    with pytest.raises(ClockError) as caught:
        rtl_edges(output)
    print(f"  {caught.value}")


# XSPICE against the RTL

@pytest.mark.parametrize("name", CASES)
def test_xspice_matches_rtl(tmp_path, name):
    rtl, xspice = run_case(tmp_path, name)
    difference, phase, number = compare(rtl, xspice)
    count = sum(len(edges) for _, edges in rtl.values())
    print(f"  {name}: {count} edges agree, the largest difference {difference:+.4f} ns "
          f"({phase} edge {number}), tolerance {TOLERANCE_NS} ns")
    assert count == 4 * 2 * PERIODS


def shifted(phases, phase, number, by):
    copy = {name: (initial, list(edges)) for name, (initial, edges) in phases.items()}
    time, level = copy[phase][1][number - 1]
    copy[phase][1][number - 1] = (time + by, level)
    return copy


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_catches_one_shifted_edge(nominal, sign):
    rtl, xspice = nominal
    exact = {phase: (rtl[phase][0], list(rtl[phase][1])) for phase in PHASES}
    inside = compare(rtl, shifted(exact, "pm2", 3, sign * (TOLERANCE_NS - 0.01)))
    print(f"  shifted by {sign * (TOLERANCE_NS - 0.01):+.2f} ns: largest {inside[0]:+.3f} ns")
    assert inside[1:] == ("pm2", 3)
    with pytest.raises(ClockError) as caught:
        compare(rtl, shifted(exact, "pm2", 3, sign * (TOLERANCE_NS + 0.01)))
    print(f"  shifted by {sign * (TOLERANCE_NS + 0.01):+.2f} ns: {caught.value}")
    assert "pm2 edge 3" in str(caught.value)

    # Move the simulated edge to just past the tolerance from the RTL's
    time = xspice["ph1"][1][1][0] - rtl["ph1"][1][1][0]
    with pytest.raises(ClockError):
        compare(rtl, shifted(xspice, "ph1", 2, sign * (TOLERANCE_NS + 0.01) - time))


@pytest.mark.parametrize("first,second", [(0.3, 0.6), (0.6, 0.3)])
def test_compare_reports_largest_difference(nominal, first, second):
    rtl, _ = nominal
    exact = {phase: (rtl[phase][0], list(rtl[phase][1])) for phase in PHASES}
    moved = shifted(shifted(exact, "ph1", 2, first), "pm2", 5, -second)
    difference, phase, number = compare(rtl, moved)
    print(f"  ph1 edge 2 by {first:+.1f} ns, pm2 edge 5 by {-second:+.1f} ns: largest "
          f"{difference:+.3f} ns at {phase} edge {number}")
    expected = ("ph1", 2, first) if first > second else ("pm2", 5, -second)
    assert (phase, number) == expected[:2]
    assert difference == pytest.approx(expected[2])


def test_compare_catches_missing_extra_and_level(nominal):
    rtl, xspice = nominal
    cases = {}
    missing = {phase: (initial, list(edges)) for phase, (initial, edges) in xspice.items()}
    del missing["pm1"][1][-1]
    cases["missing last edge"] = (missing, "missing")
    extra = {phase: (initial, list(edges)) for phase, (initial, edges) in xspice.items()}
    extra["ph2"][1].append((extra["ph2"][1][-1][0] + 100.0, 1 - extra["ph2"][1][-1][1]))
    cases["extra edge"] = (extra, "extra")
    inverted = {phase: (initial, list(edges)) for phase, (initial, edges) in xspice.items()}
    inverted["pm1"] = (1 - inverted["pm1"][0], [(time, 1 - level) for time, level in inverted["pm1"][1]])
    cases["inverted pm1"] = (inverted, "starts at")
    level = {phase: (initial, list(edges)) for phase, (initial, edges) in xspice.items()}
    time, value = level["ph1"][1][0]
    level["ph1"][1][0] = (time, 1 - value)
    cases["one edge's level"] = (level, "goes to")
    for name, (phases, word) in cases.items():
        with pytest.raises(ClockError) as caught:
            compare(rtl, phases)
        print(f"  {name}: {caught.value}")
        assert word in str(caught.value)


def test_compare_refuses_tolerance_that_loses_order(nominal):
    rtl, xspice = nominal
    with pytest.raises(ClockError) as caught:
        compare(rtl, xspice, tolerance=2.5)
    print(f"  {caught.value}")


# Missing and garbled XSPICE output

def good_rows():
    rows = ["time v(ph1) v(ph2) v(pm1) v(pm2)"]
    for time, ph1 in ((0.0, 0.0), (1e-9, 0.0), (1.2e-9, 0.6), (1.4e-9, 1.2), (3e-9, 1.2)):
        rows.append(f"{time:.6e} {ph1} 1.2 0.0 1.2")
    return rows


@pytest.mark.parametrize("name,rows", [
    ("empty", []),
    ("no header", good_rows()[1:]),
    ("a column missing", ["time v(ph1) v(ph2) v(pm1)"] + good_rows()[1:]),
    ("text in a row", good_rows()[:3] + ["1.3e-09 0.9 1.2 nan? 1.2"] + good_rows()[3:]),
    ("a short row", good_rows()[:3] + ["1.3e-09 0.9 1.2"] + good_rows()[3:]),
    ("time going back", good_rows() + ["2e-09 1.2 1.2 0.0 1.2"]),
    ("only the header", good_rows()[:1]),
    ("stuck at half of VDD", good_rows()[:3] + ["5e-09 0.6 1.2 0.0 1.2"]),
    ("a runt pulse", good_rows()[:2] + ["1.2e-09 0.4 1.2 0.0 1.2", "1.4e-09 0.0 1.2 0.0 1.2",
                                         "3e-09 0.0 1.2 0.0 1.2"]),
    ("a slow edge", good_rows()[:2] + ["2e-09 0.6 1.2 0.0 1.2", "3.5e-09 1.2 1.2 0.0 1.2"]),
])
def test_xspice_listrefuse_garbled_output(tmp_path, name, rows):
    path = tmp_path / "chop_clock.txt"
    path.write_text("\n".join(rows) + ("\n" if rows else ""))
    with pytest.raises(ClockError) as caught:
        xspice_edges(path)
    print(f"  {name}: {caught.value}")


def test_xspice_listread_a_clean_edge(tmp_path):
    path = tmp_path / "chop_clock.txt"
    path.write_text("\n".join(good_rows()) + "\n")
    phases = xspice_edges(path)
    print(f"  ph1: {phases['ph1']}")
    assert phases["ph1"][0] == 0
    assert [level for _, level in phases["ph1"][1]] == [1]
    assert phases["ph1"][1][0][0] == pytest.approx(1.2)


def test_xspice_missing_output_fails(tmp_path):
    with pytest.raises(ClockError) as caught:
        xspice_edges(tmp_path / "absent.txt")
    print(f"  {caught.value}")


def test_xspice_deck_error_fails(tmp_path):
    with pytest.raises(ClockError) as caught:
        data = simulate_xspice(tmp_path / "run", CASES["nominal"][0], 60000.0,
                               include=tmp_path / "absent.inc")
        xspice_edges(data)
    print(f"  {caught.value}")
