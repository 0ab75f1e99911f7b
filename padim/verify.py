"""ngspice runs of a sized op-amp against its prediction"""

import cmath
import dataclasses
import hashlib
import json
import math
import re
import shutil
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from padim import kit
from padim import size as sizing
from padim import spec as specs
from padim.table import TableCache
from padim.topology import topology

NGspiceSimulator.set_compatibility_mode(None)

BOLTZMANN = 1.380649e-23

# Mismatch samples at the sizing corner, in decks of a few op-amps because ngspice's set-up time
# grows with the square of the instance count
SAMPLES = 200
SAMPLES_A_DECK = 20
SEED = 20261220

# Frequencies, in Hz
AC_START = 0.01
AC_STOP = 1e9
GBW_PROBE = 20e3            # on the single-pole slope, where |T| f is the gain-bandwidth product

# Agreement bands
BAND = 0.25
GROUP_BAND = 0.05

# Offset step at one gate of each group, in V
SHIFT = 1e-3

# What a topology module gives padim verify besides its model; bench and measure are optional
HOOKS = ("TITLE", "PROBE_NODES", "GAIN_NODES", "GROUP_DEVICES", "COMPARED", "passives", "group_referral", "hand_checks")


class VerifyError(RuntimeError):
    pass


# Topology
def check_hooks(model):
    missing = [name for name in HOOKS if not hasattr(model, name)]
    if missing:
        raise VerifyError(f"topology {model.__name__} lacks {', '.join(missing)}, which padim verify needs "
                          f"(it needs {', '.join(HOOKS)})")


def input_device(model):
    """The device whose gate is INP; its gm is gm1"""
    for device, _, _, _, gate, *_ in model.DEVICES:
        if gate == "INP":
            return device
    raise VerifyError(f"topology {model.__name__} has no device with its gate at INP")


def bench_lines(model, spec):
    """A topology's netlist and .control lines added to the corner deck"""
    return model.bench(spec) if hasattr(model, "bench") else ([], [])


def key_prefix(spec):
    return f"padim:verify:{spec.name}:"


# Netlist
def subcircuit(model, design, name="core", shifts=None, spec=None):
    """The sized op-amp as a subcircuit; a shift puts a DC source in series with a device's gate

    With a spec, the topology's bench sources go inside too, such as the current that a correction
    pair draws from the folding nodes.
    """
    shifts = shifts or {}
    lines = [f".subckt {name} {' '.join(model.PORTS)}"]
    for device, group, kind, drain, gate, source, bulk in model.DEVICES:
        sizes = design.sizes[group]
        if device in shifts:
            lines.append(f"vshift_{device.lower()} {gate}_{device.lower()} {gate} dc {shifts[device]:g}")
            gate = f"{gate}_{device.lower()}"
        lines.append(f"x{device.lower()} {drain} {gate} {source} {bulk} {kit.device(kind).model} "
                     f"w={sizes.finger_w:g} l={sizes.length:g} nf=1 mult={sizes.fingers} m={sizes.fingers}")
    lines += model.passives(design)
    if spec is not None and hasattr(model, "bench_sources"):
        lines += model.bench_sources(spec)
    lines += [".ends", ""]
    return "\n".join(lines)


def parameter(instance, device, name, model, quantity):
    """The ngspice vector of a device quantity inside the op-amp instance"""
    kind = [row[2] for row in model.DEVICES if row[0] == device][0]
    return f"@m.{instance}.x{device.lower()}.m{kit.device(kind).model}[{quantity}]"


def corner_deck(model, spec, corner, kit_name="sky130A", res="nom", cap="nom"):
    """op, the open loop broken at DC with each load capacitance, and .noise at one corner, with the
    corner's resistor and capacitor sections"""
    table_corner = kit.corner(spec.table_corner(corner))
    loads = spec.cload
    netlist, control = bench_lines(model, spec)
    lines = [f"{spec.name} verify at {corner}",
             *kit.corner_section(table_corner.process, res, cap, kit=kit_name),
             f".temp {table_corner.temp}",
             ".include core.spice",
             f"vdd vdd 0 {spec.supply:g}",
             f"ibias vdd ibias {spec.ibias:g}",
             f"vcm inp 0 dc {spec.common_mode:g} ac 0",
             "x1 inp inn out ibias vdd 0 core",
             "* Load OUT with the INN of a replica, as the follower's own INN loads it; the break",
             "* through the inductor and capacitor drives INN from a source and leaves OUT without it",
             f"vreplica vdd_replica 0 {spec.supply:g}",
             f"ireplica vdd_replica ireplica {spec.ibias:g}",
             "x2 inp out replica ireplica vdd_replica 0 core",
             f"rreplica replica half {spec.rload:g}",
             f"rload out half {spec.rload:g}",
             f"vhalf half 0 {spec.supply / 2:g}",
             f"cload out 0 {loads[0]:g}",
             "* Close the loop at DC through the inductor and open it for AC through the capacitor",
             "lfeed out inn 1e9",
             "cfeed inn drive 1",
             "vdrive drive 0 dc 0 ac 1",
             *netlist,
             ".control",
             "set num_threads=1",
             "op",
             "let supply_ua = -i(vdd) * 1e6",
             'echo "supply_ua = $&supply_ua"']
    for node in (*model.PROBE_NODES, "ibias", "out"):
        name = f"v_{node}"
        vector = f"v({node})" if node in ("ibias", "out") else f"v(x1.{node})"
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    for device, *_ in model.DEVICES:
        for quantity in ("id", "vds", "vdsat", "gm", "gds", "gmbs"):
            name = f"{quantity}_{device.lower()}"
            lines += [f"let {name} = {parameter('x1', device, name, model, quantity)}",
                      f'echo "{name} = $&{name}"']
    lines += control
    traces = " ".join(ac_traces(model))
    for index, load in enumerate(loads):
        if index:
            lines.append(f"alter cload {load:g}")
        lines += [f"ac dec 40 {AC_START:g} {AC_STOP:g}", f"write ac{index}.raw {traces}"]
    # Drop the earlier plots, so that the noise spectrum lands in noise1
    lines += ["destroy all", f"noise v(out) vcm dec 20 {spec.fchop / 10:g} {spec.fchop * 10:g}", "setplot noise1",
              "write noise.raw inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_traces(model):
    return ["v(out)", "v(inn)"] + [f"v(x1.{node})" for node in model.GAIN_NODES.values()]


def sample_deck(spec, first, count, seed, kit_name="sky130A"):
    """Op-amps as unity-gain followers at the sizing corner with mismatch, each its own instance"""
    table_corner = kit.corner(spec.table_corner(spec.sizing_corner))
    lines = [f"{spec.name} offset samples {first} to {first + count - 1}, mismatch seed {seed}",
             *kit.model_section(f"{table_corner.process}_mm", kit_name),
             f".temp {table_corner.temp}",
             f".option seed={seed}",
             ".include core.spice",
             f"vdd vdd 0 {spec.supply:g}",
             f"vcm inp 0 {spec.common_mode:g}"]
    for index in range(first, first + count):
        lines += [f"ibias{index} vdd ibias{index} {spec.ibias:g}",
                  f"x{index} inp out{index} out{index} ibias{index} vdd 0 core",
                  f"rload{index} out{index} half {spec.rload:g}"]
    lines += [f"vhalf half 0 {spec.supply / 2:g}", ".control", "set num_threads=1", "op"]
    for index in range(first, first + count):
        lines += [f"let offset_mv_{index} = (v(out{index}) - v(inp)) * 1e3", f'echo "offset_mv = $&offset_mv_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shift_deck(model, spec, kit_name="sky130A"):
    """Followers without mismatch, one plain and one with 1 mV at a device's gate for each group"""
    table_corner = kit.corner(spec.table_corner(spec.sizing_corner))
    lines = [f"{spec.name} offset terms at {spec.sizing_corner}, 1 mV at one gate of each group",
             *kit.model_section(table_corner.process, kit_name),
             f".temp {table_corner.temp}",
             ".include shifts.spice",
             f"vdd vdd 0 {spec.supply:g}",
             f"vcm inp 0 {spec.common_mode:g}",
             f"vhalf half 0 {spec.supply / 2:g}"]
    names = ["plain"] + list(model.GROUP_DEVICES)
    for name in names:
        lines += [f"ibias_{name} vdd ibias_{name} {spec.ibias:g}",
                  f"x_{name} inp out_{name} out_{name} ibias_{name} vdd 0 core_{name}",
                  f"rload_{name} out_{name} half {spec.rload:g}"]
    lines += [".control", "set num_threads=1", "op"]
    for name in names:
        lines += [f"let out_mv_{name} = (v(out_{name}) - v(inp)) * 1e3", f'echo "out_mv_{name} = $&out_mv_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shift_subcircuits(model, design, spec=None):
    text = subcircuit(model, design, "core_plain", spec=spec)
    for group, device in model.GROUP_DEVICES.items():
        text += subcircuit(model, design, f"core_{group}", {device: SHIFT}, spec=spec)
    return text


# Runs
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    include: str
    include_name: str = "core.spice"
    reused: bool = False
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)


def run_one(run, reuse=False, timeout=1800):
    """Run one deck in its own folder with one ngspice thread; reuse a finished run of the same text"""
    stamp = hashlib.sha256((run.deck + run.include).encode()).hexdigest()
    done = run.folder / "done.json"
    if reuse and done.is_file():
        try:
            record = json.loads(done.read_text())
        except ValueError:
            record = {}
        if record.get("stamp") == stamp:
            run.figures = record["figures"]
            run.reused = True
            return run
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    (run.folder / run.include_name).write_text(run.include)
    netlist = run.folder / f"{run.name}.sp"
    netlist.write_text(run.deck)
    start = time.monotonic()
    code = NGspiceSimulator.run(netlist, timeout=timeout, cwd=run.folder, exe_log=True)
    run.seconds = time.monotonic() - start
    log = run.folder / f"{run.name}.log"
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|singular matrix|timestep too small|no convergence", line, re.I)]
    if code != 0 or errors:
        raise VerifyError(f"ngspice {run.name} in {run.folder} failed (exit {code}): "
                          f"{'; '.join(errors[:3]) or 'see ' + str(log)}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    run.figures = figures
    done.write_text(json.dumps({"stamp": stamp, "figures": figures}))
    return run


def read_trace(path, names):
    """Traces of a raw file with its axis, refusing a missing or unreadable one"""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"run output {path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        present = set(raw.get_trace_names())
        traces = {}
        for name in names:
            if name not in present:
                raise VerifyError(f"run output {path} has no trace {name}; it holds {', '.join(sorted(present))}")
            traces[name] = np.asarray(raw.get_trace(name).get_wave())
        axis = np.abs(np.asarray(raw.get_axis()))
    except VerifyError:
        raise
    except Exception as error:
        raise VerifyError(f"cannot read run output {path}: {error}") from None
    return axis, traces


# Measurements
def loop_figures(frequency, loop):
    """DC gain, gain-bandwidth product, unity-gain frequency, phase margin and gain margin of a loop gain

    The loop gain is given as complex values over rising frequency. The phase is unwrapped from the
    lowest frequency, the phase margin is read at the first fall through unity, and the gain margin
    where the phase first falls through -180 degrees. A phase that never gets there within the run
    leaves the gain margin None, with the reason in gain_margin_note, so that it is never a pass.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise VerifyError("a loop gain needs at least three points of rising frequency")
    if not frequency[0] <= GBW_PROBE <= frequency[-1]:
        raise VerifyError(f"the loop gain covers {frequency[0]:g} to {frequency[-1]:g} Hz, which leaves out the "
                          f"{GBW_PROBE:g} Hz where the gain-bandwidth product is read")
    if loop[0].real <= 0:
        raise VerifyError(f"the loop gain at {frequency[0]:g} Hz has a phase of {math.degrees(cmath.phase(loop[0])):.1f} "
                          "degrees, so the feedback is not negative there")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(below) == 0:
        raise VerifyError(f"the loop gain never falls through unity between {frequency[0]:g} and "
                          f"{frequency[-1]:g} Hz (|T| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    index = int(below[0])
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    fraction = (0 - np.log10(magnitude[index])) / (np.log10(magnitude[index + 1]) - np.log10(magnitude[index]))
    unity = 10 ** (low + fraction * (high - low))
    margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    probe = min(GBW_PROBE, unity / 10)
    product = float(np.interp(np.log10(probe), np.log10(frequency), magnitude)) * probe
    figures = {"dc_gain": float(magnitude[0]), "gbw_hz": product, "unity_hz": float(unity), "pm_deg": float(margin),
               "gain_margin_db": None, "phase_crossover_hz": None, "gain_margin_note": ""}

    # Gain margin at the first fall of the phase through -180 degrees
    past = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(past) == 0:
        figures["gain_margin_note"] = (f"the phase never crosses -180 degrees between {frequency[0]:g} and "
                                       f"{frequency[-1]:g} Hz (it ends at {phase[-1]:.1f} degrees)")
        return figures
    index = int(past[0])
    fraction = (-180 - phase[index]) / (phase[index + 1] - phase[index])
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    decibels = 20 * np.log10(magnitude)
    figures["phase_crossover_hz"] = float(10 ** (low + fraction * (high - low)))
    figures["gain_margin_db"] = float(-(decibels[index] + fraction * (decibels[index + 1] - decibels[index])))
    return figures


def noise_at(frequency, spectrum, at):
    """Input noise density in V/rtHz at a frequency, interpolated on log scales"""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.abs(np.asarray(spectrum, dtype=float))
    if not frequency[0] <= at <= frequency[-1]:
        raise VerifyError(f"the noise run covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {at:g} Hz")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(spectrum)))


def least_slack(model, values):
    """The least |VDS| - VDSAT in mV of an op run, and its device

    The devices that work in triode by design are left out, as the model leaves them out.
    """
    slack = {row[0]: abs(values[f"vds_{row[0].lower()}"]) - abs(values[f"vdsat_{row[0].lower()}"])
             for row in model.DEVICES if row[0] not in getattr(model, "TRIODE", ())}
    least = min(slack, key=slack.get)
    return slack[least] * 1e3, least


def bench_figures(model, values, name):
    """The figures of a topology's own benches from a run's printed values"""
    if not hasattr(model, "measure"):
        return {}
    try:
        return model.measure(values)
    except KeyError as error:
        raise VerifyError(f"run {name} printed no {error}") from None


def simulated_corner(model, spec, run):
    """Figures of one corner's run, in the units the table compares"""
    figures = {}
    values = {name: value[0] for name, value in run.figures.items()}
    needed = ["supply_ua"] + [f"{quantity}_{row[0].lower()}" for row in model.DEVICES
                              for quantity in ("id", "vds", "vdsat", "gm")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise VerifyError(f"run {run.name} printed no {', '.join(missing[:4])}")
    figures["supply_ua"] = values["supply_ua"]
    figures["slack_mv"], figures["slack_device"] = least_slack(model, values)
    figures["gm1_us"] = values[f"gm_{input_device(model).lower()}"] * 1e6
    figures.update(bench_figures(model, values, run.name))
    figures["op"] = values

    for index, load in enumerate(spec.cload):
        frequency, traces = read_trace(run.folder / f"ac{index}.raw", ac_traces(model))
        loop = -traces["v(out)"] / traces["v(inn)"]
        measured = loop_figures(frequency, loop)
        key = model.load_key(load)
        figures[f"pm_deg_{key}"] = measured["pm_deg"]
        figures[f"unity_mhz_{key}"] = measured["unity_hz"] / 1e6
        figures[f"gain_margin_db_{key}"] = measured["gain_margin_db"]
        if measured["gain_margin_note"]:
            figures.setdefault("notes", []).append(f"{run.name}, {key}: {measured['gain_margin_note']}")
        if index == 0:
            figures["dc_gain"] = measured["dc_gain"]
            figures["gbw_mhz"] = measured["gbw_hz"] / 1e6
            for figure, node in model.GAIN_NODES.items():
                figures[figure] = float(abs(traces[f"v(x1.{node})"][0] / traces["v(inn)"][0]))
    frequency, traces = read_trace(run.folder / "noise.raw", ["inoise_spectrum"])
    figures["noise_nv"] = noise_at(frequency, traces["inoise_spectrum"], spec.fchop) * 1e9
    return figures


# Comparison
@dataclass
class Line:
    figure: str
    corner: str
    predicted: float
    simulated: float
    unit: str
    spec_row: object = None
    spec_value: float = None

    @property
    def ratio(self):
        if self.predicted is None or self.simulated is None or self.predicted == 0:
            return None
        return self.simulated / self.predicted

    @property
    def within(self):
        return self.ratio is not None and abs(self.ratio - 1) <= BAND

    @property
    def meets_spec(self):
        return None if self.spec_row is None else self.spec_row.judge(self.spec_value)


def compare(model, spec, predictions, simulated, offset):
    """Lines of the comparison, a figure at a corner each"""
    rows = {row.figure: row for row in spec.rows}
    lines = []
    for corner in spec.corners:
        result = predictions[corner]
        sim = simulated[corner]
        compared = list(model.COMPARED)
        for load in spec.cload:
            key = model.load_key(load)
            compared += [(f"pm_deg_{key}", f"pm_deg_{key}", None, "deg"),
                         (f"unity_mhz_{key}", f"unity_mhz_{key}", None, "MHz"),
                         (f"gain_margin_db_{key}", f"gain_margin_db_{key}", None, "dB")]
        for figure, predicted_name, convert, unit in compared:
            predicted = None if result.failure else result.figures.get(predicted_name)
            if predicted is not None and convert:
                predicted = convert(predicted)
            value = sim.get(figure)
            row = rows.get(predicted_name)
            spec_value = value
            if row is not None and convert is not None and value is not None:
                spec_value = 20 * math.log10(value)
            lines.append(Line(figure, corner, predicted, value, unit, row, spec_value))
    result = predictions[spec.sizing_corner]
    predicted = None if result.failure else result.figures["offset_mv"]
    lines.append(Line("offset_sigma_mv", spec.sizing_corner, predicted, offset, "mV", rows.get("offset_mv"), offset))
    return lines


def table(lines):
    out = [f"  {'figure':16} {'corner':8} {'predicted':>11} {'simulated':>11} {'ratio':>7} {'25 %':>5}  "
           f"{'spec row':18} spec"]
    for line in lines:
        predicted = f"{line.predicted:11.5g}" if line.predicted is not None else f"{'none':>11}"
        simulated = f"{line.simulated:11.5g}" if line.simulated is not None else f"{'none':>11}"
        ratio = f"{line.ratio:7.3f}" if line.ratio is not None else f"{'':>7}"
        spec = "" if line.spec_row is None else ("met" if line.meets_spec else "MISS")
        limit = "" if line.spec_row is None else line.spec_row.limit
        out.append(f"  {line.figure:16} {line.corner:8} {predicted} {simulated} {ratio} "
                   f"{'yes' if line.within else 'NO':>5}  {limit:18} {spec}")
    return out


def pending_key(line, prefix):
    return f"{prefix}{line.figure}:{line.corner}"


def misses(lines):
    """Every line out of the band or past its spec row"""
    return [line for line in lines if not line.within or line.meets_spec is False]


def expected_rows(path, prefix):
    """The rows of a pending list under a key prefix, keyed by their key"""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"pending list {path} does not exist")
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip().startswith(prefix):
            key = line.split()[0]
            rows[key] = line
    return rows


# Whole verification
def verify(sizing_path, tables_folder, work_dir, workers=1, kit_name="sky130A", reuse=False, samples=SAMPLES,
           log=print):
    start = time.monotonic()

    # Read the topology before the devices, and hold the spec to it
    name = sizing.read_topology(sizing_path)
    model = topology(name)
    check_hooks(model)
    design, spec_path = sizing.read_sizing(sizing_path, model)
    spec = specs.load(spec_path)
    if spec.topology != name:
        raise VerifyError(f"sizing file {sizing_path} holds a {name} design, but its spec {spec_path} is for "
                          f"{spec.topology}")
    kit.kit_path(kit_name)

    # Predict again from the sizes with the current code and tables
    tables = TableCache(tables_folder)
    coefficients = sizing.Coefficients(spec.pelgrom)
    predictions = sizing.evaluate(model, design, spec, tables, coefficients)
    log(f"padim verify: {sizing_path}, predicted at {len(spec.corners)} corners in {time.monotonic() - start:.1f} s")

    # Runs, one folder each
    work = Path(work_dir).resolve()
    core = subcircuit(model, design, spec=spec)
    measured = tables.passives()
    runs = [Run(f"corner_{corner}", work / f"corner_{corner}",
                corner_deck(model, spec, corner, kit_name, measured.values(corner).corner.res,
                            measured.values(corner).corner.cap), core)
            for corner in spec.corners]
    for first in range(0, samples, SAMPLES_A_DECK):
        count = min(SAMPLES_A_DECK, samples - first)
        seed = SEED + first // SAMPLES_A_DECK
        runs.append(Run(f"samples_{first}", work / f"samples_{first}", sample_deck(spec, first, count, seed, kit_name),
                        core))
    runs.append(Run("terms", work / "terms", shift_deck(model, spec, kit_name), shift_subcircuits(model, design, spec),
                    "shifts.spice"))
    log(f"padim verify: {len(runs)} ngspice runs on {workers} workers in {work}")

    def one(run):
        run_one(run, reuse)
        log(f"  {run.name}: {'reused' if run.reused else f'{run.seconds:.1f} s'}")
        return run

    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        done = list(pool.map(one, runs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    by_name = {run.name: run for run in done}

    # Measurements
    simulated = {corner: simulated_corner(model, spec, by_name[f"corner_{corner}"]) for corner in spec.corners}
    offsets = [value for run in done if run.name.startswith("samples_") for value in run.figures.get("offset_mv", [])]
    if len(offsets) != samples:
        raise VerifyError(f"the sample runs printed {len(offsets)} offsets, not {samples}")
    offset = statistics.stdev(offsets)
    terms = by_name["terms"].figures
    plain = terms["out_mv_plain"][0]
    shifts = {group: abs(terms[f"out_mv_{group}"][0] - plain) / (SHIFT * 1e3) for group in model.GROUP_DEVICES}

    lines = compare(model, spec, predictions, simulated, offset)
    return Report(spec, model, design, predictions, simulated, offsets, offset, shifts, lines,
                  time.monotonic() - start, runs=done)


@dataclass
class Report:
    spec: object
    model: object
    design: object
    predictions: dict
    simulated: dict
    offsets: list
    offset_sigma: float
    shifts: dict                 # group -> |d offset| / shift, simulated
    lines: list
    seconds: float
    runs: list = field(default_factory=list)

    def group_lines(self):
        """Each group's offset term alone: simulated gm/gm1 against the model's"""
        result = self.predictions[self.spec.sizing_corner]
        first = input_device(self.model)
        out = []
        for group, device in self.model.GROUP_DEVICES.items():
            predicted = None
            if not result.failure:
                referral = self.model.group_referral(group, result.figures)
                predicted = result.points[device]["GM"] / result.points[first]["GM"] * referral
            simulated = self.shifts[group]
            ratio = simulated / predicted if predicted else None
            out.append((group, device, predicted, simulated, ratio,
                        ratio is not None and abs(ratio - 1) <= GROUP_BAND))
        return out

    def hand_checks(self):
        """Each kind of simulated figure against a hand calculation from the op run"""
        checks = []
        for corner in self.spec.corners:
            sim = self.simulated[corner]
            design = self.design
            figures = self.predictions[corner].figures
            if "cc_pf" in figures:
                design = dataclasses.replace(design, cc=figures["cc_pf"] * 1e-12, rz=figures["rz_kohm"] * 1e3)
            for figure, hand, simulated in self.model.hand_checks(self.spec, design, sim["op"], sim):
                checks.append((figure, corner, hand, simulated))
        return checks


# Printout and report
def printout(report):
    lines = ["", "comparison (predicted from the sizes with the current code and tables)"]
    lines += table(report.lines)
    notes = [note for corner in report.spec.corners for note in report.simulated[corner].get("notes", [])]
    lines += [f"  note: {note}" for note in notes]
    lines += ["", "offset terms alone, 1 mV at one gate of each group without mismatch"]
    for group, device, predicted, simulated, ratio, within in report.group_lines():
        shown = f"{predicted:.4f}" if predicted is not None else "none"
        lines.append(f"  {group:7} {device:4} gm/gm1 predicted {shown}, simulated {simulated:.4f}, "
                     f"ratio {ratio:.4f} " + ("within 5 %" if within else "MISS") if ratio is not None
                     else f"  {group:7} {device:4} no prediction")
    lines += ["", "measurements against hand values from the op run"]
    for figure, corner, hand, simulated in report.hand_checks():
        lines.append(f"  {figure:8} {corner:8} hand {hand:.5g}, simulated {simulated:.5g}, ratio {simulated / hand:.4f}")
    within = sum(1 for line in report.lines if line.within)
    close = sum(1 for line in report.lines if line.ratio is not None and abs(line.ratio - 1) <= 0.10)
    lines += ["", f"{within} of {len(report.lines)} predictions within 25 %, {close} within 10 %; offset sigma "
              f"{report.offset_sigma:.4f} mV over {len(report.offsets)} samples; {len(report.runs)} runs in "
              f"{report.seconds:.1f} s"]
    prefix = key_prefix(report.spec)
    for line in misses(report.lines):
        lines.append(f"miss: {pending_key(line, prefix)} {describe_miss(line)}")
    for group, device, predicted, simulated, ratio, within in report.group_lines():
        if not within:
            lines.append(f"miss: {prefix}term_{group}:{report.spec.sizing_corner} gm/gm1 of {device} "
                         f"simulated {simulated:.4f} against {predicted} predicted")
    return lines


def describe_miss(line):
    parts = []
    if not line.within:
        ratio = f"ratio {line.ratio:.3f}" if line.ratio is not None else "no ratio"
        parts.append(f"predicted {line.predicted}, simulated {line.simulated} {line.unit}, {ratio}")
    if line.meets_spec is False:
        parts.append(f"simulated {line.spec_value:.4g} misses its row {line.spec_row.limit}")
    return "; ".join(parts)


def against_pending(report, path):
    """Misses without a row and rows without a miss, each a problem"""
    prefix = key_prefix(report.spec)
    rows = expected_rows(path, prefix)
    keys = {pending_key(line, prefix) for line in misses(report.lines)}
    keys |= {f"{prefix}term_{group}:{report.spec.sizing_corner}"
             for group, _, _, _, _, within in report.group_lines() if not within}
    problems = [f"{key} misses but has no row in {path}" for key in sorted(keys - set(rows))]
    problems += [f"{key} stands in {path} but nothing misses there" for key in sorted(set(rows) - keys)]
    return problems


def write_report(report, path, sizing_path):
    out = [f"# {report.model.TITLE} predictions against ngspice", "",
           f"Generated by `padim verify {sizing_path} --report {path}` (padim/verify.py). Do not edit.", "",
           "| Figure | Corner | Predicted | Simulated | Ratio | Within 25 % | Spec row | Spec |",
           "|---|---|---|---|---|---|---|---|"]
    for line in report.lines:
        predicted = f"{line.predicted:.5g}" if line.predicted is not None else "none"
        simulated = f"{line.simulated:.5g}" if line.simulated is not None else "none"
        ratio = f"{line.ratio:.3f}" if line.ratio is not None else ""
        spec = "" if line.spec_row is None else ("met" if line.meets_spec else "miss")
        limit = "" if line.spec_row is None else line.spec_row.limit
        out.append(f"| {line.figure} ({line.unit}) | {line.corner} | {predicted} | {simulated} | {ratio} | "
                   f"{'yes' if line.within else 'no'} | {limit} | {spec} |")
    notes = [note for corner in report.spec.corners for note in report.simulated[corner].get("notes", [])]
    out += [""] + [f"Note: {note}." for note in notes] if notes else []
    out += ["", "| Group | Device | gm/gm1 predicted | Offset moved by 1 mV at its gate | Ratio |", "|---|---|---|---|---|"]
    for group, device, predicted, simulated, ratio, within in report.group_lines():
        shown = f"{predicted:.4f}" if predicted is not None else "none"
        out.append(f"| {group} | {device} | {shown} | {simulated:.4f} | {f'{ratio:.4f}' if ratio else ''} |")
    within = sum(1 for line in report.lines if line.within)
    close = sum(1 for line in report.lines if line.ratio is not None and abs(line.ratio - 1) <= 0.10)
    out += ["", f"{within} of {len(report.lines)} predictions lie within 25 % and {close} within 10 %. The offset "
            f"sigma is {report.offset_sigma:.4f} mV over {len(report.offsets)} samples. {len(report.runs)} ngspice "
            f"runs and the predictions took {report.seconds:.1f} s.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path
