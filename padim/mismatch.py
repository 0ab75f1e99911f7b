"""Pair Monte Carlo and the Pelgrom fit"""

import math
import re
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from padim import kit

# Pair sizes as (finger W, L, fingers); the small ones are one finger of a tabulated width
SIZES = ((1.0, 0.5, 1), (2.0, 1.0, 1), (5.0, 1.0, 2), (5.0, 1.0, 8), (5.0, 1.0, 40))
TEMPERATURES = (27, -40, 125)
PAIRS = 200
SEED = 20261220

# Bias of every device, as magnitudes; the solve reads each sample at two gate voltages
VDS = 0.9
GATE_STEP = 0.002
GATE_TOP = 1.2
GM_ID_MODERATE = 12.0
GM_ID_STRONG = 6.0

# Widest VT shift that the solve searches, in V
SHIFT_LIMIT = 0.25

NGspiceSimulator.set_compatibility_mode(None)


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    finger_w: float
    length: float
    fingers: int

    @property
    def area(self):
        return self.finger_w * self.length * self.fingers

    @property
    def label(self):
        return f"{self.finger_w:g}/{self.length:g} x {self.fingers}"


@dataclass
class SizeResult:
    size: Size
    dvt: np.ndarray          # V, pair differences
    dbeta: np.ndarray        # relative, pair differences
    gates: tuple             # the two gate voltages of the solve, as magnitudes

    @property
    def pairs(self):
        return len(self.dvt)

    @property
    def sigma_vt(self):
        return float(np.std(self.dvt, ddof=1))

    @property
    def sigma_beta(self):
        return float(np.std(self.dbeta, ddof=1))

    @property
    def rho(self):
        return float(np.corrcoef(self.dvt, self.dbeta)[0, 1])


@dataclass
class Line:
    """A coefficient fitted through the origin, with its 95 % interval and residuals"""
    value: float
    low: float
    high: float
    residuals: list = field(default_factory=list)    # relative, one a size


@dataclass
class Fit:
    device: str
    temp: int
    a_vt: Line               # mV um
    a_beta: Line             # % um
    rho: float
    card_a_vt: float         # mV um, sqrt(2) sw_mm_vth0
    results: list

    def sigma_vt(self, area):
        return self.a_vt.value * 1e-3 / math.sqrt(area)

    def sigma_beta(self, area):
        return self.a_beta.value * 1e-2 / math.sqrt(area)


# Mismatch model
def current_sigma(a_vt, a_beta, rho, gm_id, area):
    """Relative sigma of the drain current difference of a pair at a forced VGS

    a_vt in mV um, a_beta in % um, gm_id in 1/V, area = W L in um2.
    """
    sigma_vt = a_vt * 1e-3 / math.sqrt(area)
    sigma_beta = a_beta * 1e-2 / math.sqrt(area)
    variance = (gm_id * sigma_vt) ** 2 + sigma_beta ** 2 - 2 * rho * gm_id * sigma_vt * sigma_beta
    return math.sqrt(max(variance, 0.0))


def vgs_sigma(a_vt, a_beta, rho, gm_id, area):
    """Sigma in V of the VGS difference of a pair at a forced equal current"""
    return current_sigma(a_vt, a_beta, rho, gm_id, area) / gm_id


# Decks
def model_card_a_vt(dev, kit_name="sky130A"):
    """sqrt(2) sw_mm_vth0 of a device from the kit's files, in mV um"""
    path = kit.model_library(kit_name).parent / "continuous" / "models_global.spice"
    name = f"sw_mm_vth0_{dev.model}"
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise MismatchError(f"{path} has no {name}")
    return math.sqrt(2) * float(match.group(1)) * 1e3


def instance_line(name, drain, gate, dev, size):
    """A device line with mult equal to m, because the kit scales its mismatch by mult"""
    return (f"{name} {drain} {gate} 0 0 {dev.model} w={size.finger_w:g} l={size.length:g} nf=1 "
            f"mult={size.fingers} m={size.fingers}")


def nominal_deck(dev, temp, sizes, kit_name="sky130A"):
    sign = dev.polarity
    lines = [f"nominal {dev.name} at tt {temp} C for the Pelgrom fit",
             *kit.model_section("tt", kit_name),
             f".temp {temp}",
             "vg g 0 dc 0",
             f"vd d 0 dc {sign * VDS:g}"]
    for index, size in enumerate(sizes):
        lines += [f"vd{index} d d{index} dc 0", instance_line(f"xm{index}", f"d{index}", "g", dev, size)]
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}",
              "write curves.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_deck(dev, temp, size, pairs, seed, gates, kit_name="sky130A"):
    """Two devices a pair, each its own instance, read at two gate voltages

    One deck holds one size, because ngspice's set-up time grows with the square of the number of
    instances (2000 took 130 s, against 14 s for 400).
    """
    sign = dev.polarity
    lines = [f"{pairs} pairs of {dev.name} {size.label} at tt {temp} C, mismatch seed {seed}",
             *kit.model_section("tt_mm", kit_name),
             f".temp {temp}",
             f".option seed={seed}",
             f"vg g 0 dc {sign * gates[0]:.6f}",
             f"vd d 0 dc {sign * VDS:g}"]
    for index in range(2 * pairs):
        lines += [f"vd{index} d d{index} dc 0", instance_line(f"xm{index}", f"d{index}", "g", dev, size)]
    lines += [".control", "set num_threads=1",
              "op", "write gate1.raw",
              f"alter vg dc={sign * gates[1]:.6f}",
              "op", "write gate2.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, timeout=900):
    """Run one deck in a fresh folder with one ngspice thread"""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / f"{name}.sp"
    netlist.write_text(text)
    code = NGspiceSimulator.run(netlist, timeout=timeout, cwd=folder, exe_log=True)
    log = folder / f"{name}.log"
    output = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if code != 0 or errors:
        raise MismatchError(f"ngspice {name} in {folder} failed (exit {code}): "
                            f"{'; '.join(errors[:3]) or 'see ' + str(log)}")


# Run output
def read_currents(path, names):
    """Drain currents of the sources named, as magnitudes, one row a point, and the sweep axis"""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"run output {path} is missing")
    if path.stat().st_size == 0:
        raise MismatchError(f"run output {path} is empty")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        present = set(raw.get_trace_names())
        columns = []
        for name in names:
            trace = f"i({name})"
            if trace not in present:
                raise MismatchError(f"run output {path} has no trace {trace}")
            columns.append(np.asarray(raw.get_trace(trace).get_wave(), dtype=float))
        sweep = raw.get_raw_property("Plotname").lower().startswith("dc")
        axis = np.abs(np.asarray(raw.get_axis(), dtype=float)) if sweep else None
    except MismatchError:
        raise
    except Exception as error:
        raise MismatchError(f"cannot read run output {path}: {error}") from None
    currents = np.abs(np.stack(columns, axis=-1)) if columns else np.zeros((0, 0))
    if currents.size == 0 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MismatchError(f"run output {path} holds no usable currents")
    return axis, currents


class Curve:
    """The nominal ID(VGS) of one size, as magnitudes, with ln ID as a cubic spline"""

    def __init__(self, gates, currents):
        gates, currents = np.asarray(gates, dtype=float), np.asarray(currents, dtype=float)
        if gates.ndim != 1 or len(gates) < 10 or gates.shape != currents.shape:
            raise MismatchError("a nominal curve needs at least 10 points of gate voltage and current")
        order = np.argsort(gates)
        self.gates, self.currents = gates[order], currents[order]
        self.spline = CubicSpline(self.gates, np.log(self.currents))

    def current(self, gate):
        gate = np.asarray(gate, dtype=float)
        if np.any(gate < self.gates[0] - 1e-12) or np.any(gate > self.gates[-1] + 1e-12):
            raise MismatchError(f"|VGS| = {np.ravel(gate)[0]:.4f} V is outside the nominal sweep "
                                f"({self.gates[0]:g} to {self.gates[-1]:g} V)")
        return np.exp(self.spline(gate))

    def gm_id(self, gate):
        return self.spline(gate, 1)

    def gate_at(self, gm_id):
        """The gate voltage above the gm/ID peak where gm/ID falls to a value"""
        fine = np.linspace(self.gates[0], self.gates[-1], 20 * len(self.gates))
        curve = self.gm_id(fine)
        peak = int(np.argmax(curve))
        branch, gates = curve[peak:], fine[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise MismatchError(f"gm/ID = {gm_id:g} is outside the nominal curve above its peak "
                                f"({branch[-1]:.3g} to {branch[0]:.3g})")
        return float(np.interp(gm_id, branch[::-1], gates[::-1]))


def solve_sample(curve, gates, currents):
    """dVT and dbeta/beta of one device from its currents at two gate voltages

    ID = (1 + dbeta) ID_nominal(VGS - dVT) at both points, solved exactly on the nominal curve.
    """
    first, second = gates
    ratio = math.log(currents[0]) - math.log(currents[1])

    def mismatch(shift):
        return math.log(curve.current(first - shift)) - math.log(curve.current(second - shift)) - ratio

    low = max(-SHIFT_LIMIT, second - curve.gates[-1])
    high = min(SHIFT_LIMIT, first - curve.gates[0])
    if mismatch(low) * mismatch(high) > 0:
        raise MismatchError(f"no VT shift within {low * 1e3:.0f} to {high * 1e3:.0f} mV explains the "
                            f"currents {currents[0]:.4g} A and {currents[1]:.4g} A at {first:.4f} V "
                            f"and {second:.4f} V")
    shift = brentq(mismatch, low, high, xtol=1e-9)
    return shift, currents[0] / curve.current(first - shift) - 1.0


def solve_pairs(curve, gates, first_currents, second_currents):
    """Pair differences of dVT and dbeta/beta, devices 2k and 2k + 1 forming pair k"""
    solved = np.array([solve_sample(curve, gates, (a, b)) for a, b in zip(first_currents, second_currents)])
    dvt = solved[0::2, 0] - solved[1::2, 0]
    dbeta = solved[0::2, 1] - solved[1::2, 1]
    return dvt, dbeta


# Fit
def fit_through_origin(x, sigma, counts):
    """A in sigma = A x, weighted by the standard error of each sigma, with a 95 % interval

    A sigma from n samples has a standard error of sigma / sqrt(2 (n - 1)). The weights take the
    fitted line's sigma, not the measured one, because weights from the measured sigmas favour the
    low draws and pull A down. Where the residual scatter exceeds the sampling error, the interval
    is widened by it and takes Student's t.
    """
    x, sigma, counts = (np.asarray(value, dtype=float) for value in (x, sigma, counts))
    if len(x) < 2:
        raise MismatchError("a fit through the origin needs at least two sizes")
    if np.any(sigma <= 0):
        raise MismatchError("a sigma of zero or less cannot be fitted")

    # Reweight from the fitted line until it settles
    value = float(np.sum(x * sigma) / np.sum(x ** 2))
    for _ in range(20):
        weights = 2 * (counts - 1) / (value * x) ** 2
        previous, value = value, float(np.sum(weights * x * sigma) / np.sum(weights * x ** 2))
        if abs(value - previous) <= 1e-12 * abs(value):
            break
    weights = 2 * (counts - 1) / (value * x) ** 2
    error = 1.0 / math.sqrt(np.sum(weights * x ** 2))
    chi2 = float(np.sum(weights * (sigma - value * x) ** 2)) / (len(x) - 1)
    if chi2 > 1.0:
        half = float(stats.t.ppf(0.975, len(x) - 1)) * error * math.sqrt(chi2)
    else:
        half = float(stats.norm.ppf(0.975)) * error
    residuals = [float(r) for r in (sigma - value * x) / (value * x)]
    return Line(value, value - half, value + half, residuals)


def fit(device_name, temp, results, pairs=PAIRS, sizes=SIZES, kit_name="sky130A"):
    """A_VT, A_beta and rho of one device at one temperature from its size results"""
    dev = kit.device(device_name)
    asked = [Size(*size) for size in sizes]
    got = [result.size for result in results]
    missing = [size.label for size in asked if size not in got]
    if missing:
        raise MismatchError(f"{dev.name} at {temp} C: no result for the sizes {', '.join(missing)}")
    extra = [size.label for size in got if size not in asked]
    twice = sorted({size.label for size in got if got.count(size) > 1})
    if extra or twice:
        raise MismatchError(f"{dev.name} at {temp} C: results for sizes that were not asked for "
                            f"({', '.join(extra) or 'none'}) or more than once ({', '.join(twice) or 'none'})")
    short = [f"{result.size.label} ({result.pairs})" for result in results if result.pairs < pairs]
    if short:
        raise MismatchError(f"{dev.name} at {temp} C: fewer than {pairs} pairs for {', '.join(short)}")
    results = sorted(results, key=lambda result: result.size.area)
    x = [1 / math.sqrt(result.size.area) for result in results]
    counts = [result.pairs for result in results]
    a_vt = fit_through_origin(x, [result.sigma_vt * 1e3 for result in results], counts)
    a_beta = fit_through_origin(x, [result.sigma_beta * 1e2 for result in results], counts)

    # Pool the correlation over sizes on samples scaled by sqrt(W L)
    dvt = np.concatenate([result.dvt * math.sqrt(result.size.area) for result in results])
    dbeta = np.concatenate([result.dbeta * math.sqrt(result.size.area) for result in results])
    rho = float(np.corrcoef(dvt, dbeta)[0, 1])
    return Fit(dev.name, temp, a_vt, a_beta, rho, model_card_a_vt(dev, kit_name), results)


# Runs
def run_seed(dev, temp, size_index, seed=SEED):
    """A fixed seed of its own for every run, so that no two sizes share their draws"""
    device_index = list(kit.DEVICES).index(dev.name)
    temp_index = TEMPERATURES.index(temp) if temp in TEMPERATURES else len(TEMPERATURES)
    return seed + 100 * device_index + 10 * temp_index + size_index


def nominal_gates(dev, temp, sizes, folder, kit_name="sky130A", progress=print):
    """The nominal curve of every size and its two gate voltages"""
    start = time.monotonic()
    run_deck(folder / "nominal", "nominal", nominal_deck(dev, temp, sizes, kit_name))
    axis, currents = read_currents(folder / "nominal" / "curves.raw", [f"vd{index}" for index in range(len(sizes))])
    if axis is None:
        raise MismatchError(f"{folder / 'nominal' / 'curves.raw'} holds no DC sweep")
    curves = [Curve(axis, currents[:, index]) for index in range(len(sizes))]
    gates = [(curve.gate_at(GM_ID_MODERATE), curve.gate_at(GM_ID_STRONG)) for curve in curves]
    progress(f"{dev.name} {temp} C: nominal sweep in {time.monotonic() - start:.1f} s")
    return curves, gates


def sample_size(dev, temp, size, size_index, curve, gates, folder, pairs=PAIRS, kit_name="sky130A", seed=SEED,
                progress=print):
    """Run the sample deck of one size and solve every sample"""
    start = time.monotonic()
    seed_of_run = run_seed(dev, temp, size_index, seed)
    run_folder = folder / f"size{size_index}"
    run_deck(run_folder, "samples", sample_deck(dev, temp, size, pairs, seed_of_run, gates, kit_name))
    names = [f"vd{index}" for index in range(2 * pairs)]
    _, first = read_currents(run_folder / "gate1.raw", names)
    _, second = read_currents(run_folder / "gate2.raw", names)
    dvt, dbeta = solve_pairs(curve, gates, first[0], second[0])
    result = SizeResult(size, dvt, dbeta, gates)
    progress(f"{dev.name} {temp} C {size.label} ({size.area:g} um2): {result.pairs} pairs, seed {seed_of_run}, "
             f"sigma dVT {result.sigma_vt * 1e3:.3f} mV, sigma dbeta {result.sigma_beta * 1e2:.3f} %, "
             f"rho {result.rho:+.3f}, at |VGS| {gates[0]:.3f} and {gates[1]:.3f} V, "
             f"{time.monotonic() - start:.1f} s")
    return result


def measure_all(devices, temps, work_dir, pairs=PAIRS, workers=1, kit_name="sky130A", sizes=SIZES, seed=SEED,
                progress=print):
    """Fits of every device at every temperature, one ngspice run a worker at a time"""
    kit.kit_path(kit_name)
    sizes = [Size(*size) for size in sizes]
    jobs = [(kit.device(device), temp) for device in devices for temp in temps]
    for dev, _ in jobs:
        for size in sizes:
            kit.check_size(dev, size.length, size.finger_w)
    folders = {(dev.name, temp): Path(work_dir).resolve() / f"{dev.name}_t{temp}" for dev, temp in jobs}

    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        # Nominal curves first, because they set the gate voltages of the samples
        nominal = {(dev.name, temp): pool.submit(nominal_gates, dev, temp, sizes, folders[(dev.name, temp)],
                                                 kit_name, progress) for dev, temp in jobs}
        nominal = {key: future.result() for key, future in nominal.items()}

        samples = {}
        for dev, temp in jobs:
            curves, gates = nominal[(dev.name, temp)]
            for index, size in enumerate(sizes):
                samples[(dev.name, temp, index)] = pool.submit(
                    sample_size, dev, temp, size, index, curves[index], gates[index],
                    folders[(dev.name, temp)], pairs, kit_name, seed, progress)
        return [fit(dev.name, temp, [samples[(dev.name, temp, index)].result() for index in range(len(sizes))],
                    pairs, [(size.finger_w, size.length, size.fingers) for size in sizes], kit_name)
                for dev, temp in jobs]
    finally:
        # Drop the queued jobs at the first failure, so that it is reported at once
        pool.shutdown(wait=True, cancel_futures=True)


# Coefficient file
def describe(fitted):
    """The printout of one fit, a line a size"""
    lines = [f"{fitted.device} at {fitted.temp} C: A_VT {fitted.a_vt.value:.3f} mV um "
             f"(95 % {fitted.a_vt.low:.3f} to {fitted.a_vt.high:.3f}), card {fitted.card_a_vt:.3f} mV um; "
             f"A_beta {fitted.a_beta.value:.3f} % um ({fitted.a_beta.low:.3f} to {fitted.a_beta.high:.3f}); "
             f"rho {fitted.rho:+.3f}"]
    results = sorted(fitted.results, key=lambda result: result.size.area)
    for result, vt_residual, beta_residual in zip(results, fitted.a_vt.residuals, fitted.a_beta.residuals):
        lines.append(f"  {result.size.label:>12} {result.size.area:6g} um2: sigma dVT {result.sigma_vt * 1e3:7.3f} mV "
                     f"(residual {vt_residual * 100:+5.1f} %), sigma dbeta {result.sigma_beta * 1e2:6.3f} % "
                     f"(residual {beta_residual * 100:+5.1f} %), rho {result.rho:+.3f}")
    return lines


def write_coefficients(path, fits, pairs=PAIRS, command="padim pelgrom"):
    lines = ["# Pelgrom coefficients of the lvt devices",
             f"# Generated by `{command}` (padim/mismatch.py) from pair Monte Carlo in batch",
             f"# ngspice with the kit's tt_mm section, {pairs} pairs a size, seeds from {SEED}.",
             "# Do not edit; `make pelgrom` writes it, and CI regenerates it and compares.",
             "# For a pair of area W L in um2: sigma(dVT) = a_vt / sqrt(W L) in mV and",
             "# sigma(dbeta/beta) = a_beta / sqrt(W L) in %; rho is the correlation of dVT and dbeta/beta.",
             ""]
    for fitted in fits:
        lines += ["[[fit]]",
                  f'device = "{fitted.device}"',
                  f"temp = {fitted.temp}",
                  f"a_vt = {fitted.a_vt.value:.4f}",
                  f"a_vt_ci95 = [{fitted.a_vt.low:.4f}, {fitted.a_vt.high:.4f}]",
                  f"a_beta = {fitted.a_beta.value:.4f}",
                  f"a_beta_ci95 = [{fitted.a_beta.low:.4f}, {fitted.a_beta.high:.4f}]",
                  f"rho = {fitted.rho:.4f}",
                  f"card_a_vt = {fitted.card_a_vt:.4f}",
                  ""]
        for result, vt_residual in zip(sorted(fitted.results, key=lambda result: result.size.area),
                                       fitted.a_vt.residuals):
            lines += ["[[fit.size]]",
                      f"finger_w = {result.size.finger_w:g}",
                      f"l = {result.size.length:g}",
                      f"fingers = {result.size.fingers}",
                      f"pairs = {result.pairs}",
                      f"gates = [{result.gates[0]:.4f}, {result.gates[1]:.4f}]",
                      f"sigma_vt_mv = {result.sigma_vt * 1e3:.4f}",
                      f"sigma_beta_pct = {result.sigma_beta * 1e2:.4f}",
                      f"rho = {result.rho:.4f}",
                      f"residual_pct = {vt_residual * 100:.2f}",
                      ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


COEFFICIENT_KEYS = ("device", "temp", "a_vt", "a_vt_ci95", "a_beta", "a_beta_ci95", "rho")


def read_coefficients(path):
    """The fits of a coefficient file, keyed by (device, temp)"""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"coefficient file {path} is missing; `padim pelgrom` writes it")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MismatchError(f"cannot read coefficient file {path}: {error}") from None
    entries = data.get("fit", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise MismatchError(f"coefficient file {path}: fit is not a list of tables")
    fits = {}
    for entry in entries:
        missing = [key for key in COEFFICIENT_KEYS if key not in entry]
        if missing:
            raise MismatchError(f"coefficient file {path}: a fit lacks {', '.join(missing)}")
        numbers = [key for key in ("temp", "a_vt", "a_beta", "rho") if not isinstance(entry[key], (int, float))]
        numbers += [key for key in ("a_vt_ci95", "a_beta_ci95") if not (
            isinstance(entry[key], list) and len(entry[key]) == 2
            and all(isinstance(value, (int, float)) for value in entry[key]))]
        if numbers:
            raise MismatchError(f"coefficient file {path}: {', '.join(numbers)} of a fit "
                                f"{'is' if len(numbers) == 1 else 'are'} not numbers")
        try:
            name = kit.device(entry["device"]).name
        except kit.KitError as error:
            raise MismatchError(f"coefficient file {path}: {error}") from None
        fits[(name, int(entry["temp"]))] = entry
    if not fits:
        raise MismatchError(f"coefficient file {path} holds no fit")
    return fits


def coefficients(path, device_name, temp=27):
    """(a_vt, a_beta, rho) of one device and temperature from a coefficient file"""
    fits = read_coefficients(path)
    key = (kit.device(device_name).name, temp)
    if key not in fits:
        raise MismatchError(f"coefficient file {path} has no fit of {key[0]} at {temp} C; it holds "
                            f"{', '.join(f'{name} at {t} C' for name, t in fits)}")
    entry = fits[key]
    return float(entry["a_vt"]), float(entry["a_beta"]), float(entry["rho"])
