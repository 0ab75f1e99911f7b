"""Ripple-reduction loop sizing"""

import math
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from padim import kit, mismatch, passives
from padim import size as sizing
from padim import spec as specs
from padim.spec import Row
from padim.table import TableCache
from padim.topology import folded_cascode as core_model

KEYS = {
    "design": {"core_sizing": "path", "window": "window", "centre": "positive", "core_offset": "positive",
               "swing": "positive", "sigmas": "positive"},
    "sense": {"side": "positive"},
    "integrator": {"device": "device", "finger_w": "positive", "l": "positive", "current": "positive",
                   "vds": "positive", "vsb": "number"},
    "load": {"device": "device", "finger_w": "positive", "l": "positive", "stack": "count", "vds": "positive",
             "vsb": "number"},
    "correction": {"device": "device", "finger_w": "positive", "l": "positive", "vds": "positive",
                   "vsb": "number"},
    "choice": {"cint_side": "span", "pair_fingers": "span", "correction_fingers": "span"},
}
ROW_KEYS = {"figure", "min", "max", "unit", "about"}

# Rows that drive a choice, and the bound of each that it must meet
CHOICE_ROWS = {"correction_mv": "max", "sigma_int_mv": "max"}

FIGURES = ("gm1_us", "cc_pf", "core_offset_mv", "cs_ff", "cint_ff", "correction_na", "correction_vgs",
           "correction_gm_id", "gm_start_us", "difference_3mv_na", "gm_3mv_us", "range_na", "k_start", "k_3mv",
           "correction_sigma_mv", "correction_mv", "offset_total_mv", "pair_vgs", "pair_gm_id", "pair_gm_us",
           "pair_sigma_mv", "load_gm_id", "load_gm_us", "load_sigma_mv", "load_term_mv", "sigma_int_mv",
           "ripple_pp_mv", "ripple_peak_mv", "integrator_gain", "integrator_gain_db")


class RrlError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    device: str
    finger_w: float              # um
    length: float                # um
    vds: float                   # V, |VDS| of the lookups
    vsb: float                   # V, |VSB|

    def sizes(self, fingers):
        return core_model.Sizes(self.finger_w, self.length, fingers)


@dataclass
class RrlSpec:
    path: Path
    core_sizing: Path
    window: tuple                # least and greatest loop gain a chop period
    centre: float                # loop gain that Cint is chosen for, inside the window
    core_offset: float           # V, the core offset at which k_3mv is read
    swing: float                 # V, integrator output difference that sets the range
    sigmas: float                # of the integrator's offset in the residual ripple
    sense_side: float            # um
    integrator: Shape
    integrator_current: float    # A a side
    load: Shape
    stack: int
    correction: Shape
    cint_sides: tuple            # um, least and most
    pair_fingers: tuple
    correction_fingers: tuple
    rows: list


@dataclass(frozen=True)
class Choice:
    cint_side: int
    pair_fingers: int
    correction_fingers: int


@dataclass
class CoreCorner:
    corner: str
    table_corner: str
    temp: int
    gm1: float                   # S
    cc: float                    # F
    offset_mv: float


# Specification
def load(path):
    """Read and check an RRL spec file"""
    path = Path(path)
    if not path.is_file():
        raise RrlError(f"RRL spec file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RrlError(f"cannot read RRL spec file {path}: {error}") from None

    unknown = set(data) - set(KEYS) - {"row"}
    if unknown:
        raise RrlError(f"{path}: unknown tables {', '.join(sorted(unknown))}; an RRL spec holds "
                       f"{', '.join(f'[{name}]' for name in KEYS)} and [[row]]")
    values = {}
    for table, keys in KEYS.items():
        entry = data.get(table)
        if not isinstance(entry, dict):
            raise RrlError(f"{path} has no [{table}] table")
        missing = sorted(set(keys) - set(entry))
        extra = sorted(set(entry) - set(keys))
        if missing or extra:
            raise RrlError(f"{path}: [{table}] " + "; ".join(
                part for part in (f"lacks {', '.join(missing)}" if missing else "",
                                  f"has unknown keys {', '.join(extra)}" if extra else "") if part))
        for key, kind in keys.items():
            values[table, key] = checked(path, table, key, kind, entry[key])

    def shape(table):
        device = values[table, "device"]
        finger_w = values[table, "finger_w"]
        length = values[table, "l"]
        try:
            kit.finger_width(finger_w)
            kit.check_size(kit.device(device), length, finger_w)
        except kit.KitError as error:
            raise RrlError(f"{path}: [{table}] {error}") from None
        return Shape(device, finger_w, length, values[table, "vds"], values[table, "vsb"])

    rows = spec_rows(path, data.get("row", []))
    window, centre = values["design", "window"], values["design", "centre"]
    if not window[0] < centre < window[1]:
        raise RrlError(f"{path}: [design] centre {centre!r} lies outside the window {window[0]!r} to {window[1]!r}")
    return RrlSpec(path, values["design", "core_sizing"], window, centre,
                   values["design", "core_offset"], values["design", "swing"], values["design", "sigmas"],
                   values["sense", "side"], shape("integrator"), values["integrator", "current"], shape("load"),
                   values["load", "stack"], shape("correction"), values["choice", "cint_side"],
                   values["choice", "pair_fingers"], values["choice", "correction_fingers"], rows)


def checked(path, table, key, kind, value):
    """One value of the spec, of the kind that its key takes"""
    where = f"{path}: [{table}] {key}"

    def is_number(item):
        return not isinstance(item, bool) and isinstance(item, (int, float)) and math.isfinite(item)

    if kind == "path":
        if not isinstance(value, str) or not value:
            raise RrlError(f"{where} must be a path, not {value!r}")
        return Path(value)
    if kind == "device":
        try:
            return kit.device(str(value)).name
        except kit.KitError as error:
            raise RrlError(f"{where}: {error}") from None
    if kind in ("positive", "number"):
        if not is_number(value) or value < 0 or (kind == "positive" and value == 0):
            wanted = "a number above 0" if kind == "positive" else "a number of at least 0"
            raise RrlError(f"{where} must be {wanted}, not {value!r}")
        return float(value)
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RrlError(f"{where} must be a whole number of at least 1, not {value!r}")
        return value
    if kind == "window":
        if not (isinstance(value, list) and len(value) == 2 and all(is_number(item) for item in value)
                and 0 < value[0] < value[1]):
            raise RrlError(f"{where} must be two numbers, the least above 0 and below the greatest, not {value!r}")
        return (float(value[0]), float(value[1]))
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(item, int) and not isinstance(item, bool) for item in value)
            and 1 <= value[0] <= value[1]):
        raise RrlError(f"{where} must be two whole numbers, the least at least 1 and no greater than the most, "
                       f"not {value!r}")
    return (value[0], value[1])


def spec_rows(path, entries):
    """The [[row]] tables, each naming a figure of the model"""
    if not isinstance(entries, list):
        raise RrlError(f"{path}: row must be [[row]] tables")
    rows = []
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise RrlError(f"{path}: row {index} is not a table")
        unknown = set(entry) - ROW_KEYS
        if unknown:
            raise RrlError(f"{path}: row {index} has unknown keys {', '.join(sorted(unknown))}")
        figure = entry.get("figure")
        if figure not in FIGURES:
            raise RrlError(f"{path}: row {index} names no figure of the RRL model ({figure!r}); the figures are "
                           f"{', '.join(FIGURES)}")
        if "min" not in entry and "max" not in entry:
            raise RrlError(f"{path}: row {index} ({figure}) has neither min nor max")
        bounds = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise RrlError(f"{path}: row {index} ({figure}) {key} must be a number, not {value!r}")
            bounds.append(None if value is None else float(value))
        rows.append(Row(figure, *bounds, str(entry.get("unit", "")), str(entry.get("about", ""))))
    figures = [row.figure for row in rows]
    twice = sorted({figure for figure in figures if figures.count(figure) > 1})
    if twice:
        raise RrlError(f"{path}: the figures {', '.join(twice)} have more than one row")
    for figure, bound in CHOICE_ROWS.items():
        row = next((row for row in rows if row.figure == figure), None)
        if row is None or getattr(row, "maximum" if bound == "max" else "minimum") is None:
            raise RrlError(f"{path} has no [[row]] with a {bound} for {figure}, which the choice of sizes needs")
    return rows


def window_rows(window):
    """Rows of the loop gain a chop period at no offset and at the core offset"""
    low, high = window
    return [Row("k_start", low, high, "", "loop gain a chop period with no offset to correct"),
            Row("k_3mv", low, high, "", "loop gain a chop period at the 3 sigma core offset")]


def row(spec, figure):
    return next(entry for entry in spec.rows if entry.figure == figure)


# Picks over corners
def greatest(values):
    """The corner of the greatest value"""
    return max(numbers(values), key=values.get)


def least(values):
    """The corner of the least value"""
    return min(numbers(values), key=values.get)


PICKS = {"k_start": greatest, "k_3mv": least}


def numbers(values):
    if not values:
        raise RrlError("no corner to pick from")
    bad = [corner for corner, value in values.items() if value is None or not math.isfinite(value)]
    if bad:
        raise RrlError(f"no number at {', '.join(bad)}, so no corner can be picked")
    return values


# Model
def pair_gm(gm_a, gm_b):
    """Difference-to-difference transconductance of a pair whose devices have gm_a and gm_b"""
    if not (gm_a > 0 and gm_b > 0):
        raise RrlError(f"a pair's gm must be above 0 on both sides, not {gm_a!r} and {gm_b!r}")
    return 2 / (1 / gm_a + 1 / gm_b)


def stack_gm_id(finger_gm_id, current, count):
    """gm/ID of count equal fingers in series at a current, from one finger's gm/ID as a function of
    its current

    The stack is one device of count times the L, and the inversion coefficient scales with L, so
    one finger takes count times the current.
    """
    return finger_gm_id(count * current)


def difference_range(current, swing, total, low, high):
    """I_a - I_b of a pair whose currents sum to total and whose gates lie swing apart

    current(vgs) gives one device's ID from low to high. Where the lower device would sit below
    low, its current is taken as current(low), so the range returned is the least that it can be.
    """
    def excess(vgs):
        return current(vgs + swing) + current(vgs) - total

    top = high - swing
    if top <= low:
        raise RrlError(f"a swing of {swing:g} V does not fit between {low:g} and {high:g} V")
    if excess(top) < 0:
        raise RrlError(f"two devices {swing:g} V apart reach only {current(high) * 1e9:.4g} nA and "
                       f"{current(top) * 1e9:.4g} nA at the top of the grid, less than {total * 1e9:.4g} nA together")
    if excess(low) >= 0:
        return total - 2 * current(low)
    gate = brentq(excess, low, top, xtol=1e-12)
    return current(gate + swing) - current(gate)


def loop_gain(gm, period, cs, cc, cint):
    """Share of the core's offset that one chop period of the loop corrects

    The correction follows the integrator all through the period, so the remaining offset falls as
    exp(-Gm T Cs / (Cc Cint)) in one period rather than by Gm T Cs / (Cc Cint).
    """
    return period_share(gm * period * cs / (cc * cint))


def period_share(rate):
    """Share removed in one period by a loop whose offset falls at rate a period"""
    return 1.0 - math.exp(-rate)


def centred_side(sides, target, gains, capacitance):
    """The Cint side whose greatest k_start and least k_3mv have their geometric mean nearest target

    gains holds Gm T Cs / Cc of each corner at no offset and at the core offset, and
    capacitance(corner, side) gives Cint in F.
    """
    best = None
    for side in range(sides[0], sides[1] + 1):
        k_start = {corner: period_share(start / capacitance(corner, side)) for corner, (start, _) in gains.items()}
        k_3mv = {corner: period_share(offset / capacitance(corner, side)) for corner, (_, offset) in gains.items()}
        top, bottom = k_start[greatest(k_start)], k_3mv[least(k_3mv)]
        if bottom <= 0:
            raise RrlError(f"k_3mv is 0 at {least(k_3mv)}, so no Cint centres the window")
        distance = abs(math.log(math.sqrt(top * bottom) / target))
        if best is None or distance < best[0]:
            best = (distance, side)
    return best[1]


class Loop:
    """The RRL of one core at every corner of the core's spec, from the tables"""

    def __init__(self, spec, tables, workers=2, log=print):
        self.spec = spec
        self.tables = tables
        design, core_spec_path = sizing.read_sizing(spec.core_sizing, core_model)
        self.core_spec = specs.load(core_spec_path)
        if self.core_spec.topology != "folded_cascode":
            raise RrlError(f"{spec.core_sizing} holds a {self.core_spec.topology} design, not a folded_cascode core")
        self.period = 1 / self.core_spec.fchop
        self.current = self.core_spec.fold_draw
        if not self.current > 0:
            raise RrlError(f"{core_spec_path} draws no fold_draw from the folding nodes, so the correction pair "
                           "has no current")
        self.coefficients = sizing.Coefficients(self.core_spec.pelgrom)
        self.measured = tables.passives()
        self.corners = list(self.core_spec.corners)

        # Evaluate the core's corners on threads, because opening their tables takes most of the run. No two
        # corners share a table, and the passives are read above, so the threads never open one file twice.
        def one(corner):
            return core_model.figures(design, self.core_spec, corner, tables, self.coefficients)

        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            results = list(pool.map(one, self.corners))
        self.core = {}
        for corner, result in zip(self.corners, results):
            if result.failure:
                raise RrlError(f"the core model of {spec.core_sizing} has no figures at {corner}: {result.failure}")
            table_corner = self.core_spec.table_corner(corner)
            self.core[corner] = CoreCorner(corner, table_corner, kit.corner(table_corner).temp,
                                           result.figures["gm1_us"] * 1e-6, result.figures["cc_pf"] * 1e-12,
                                           result.figures["offset_mv"])
        log(f"core figures of {spec.core_sizing} at {len(self.corners)} corners in {time.monotonic() - start:.1f} s")
        self.biasers = {corner: core_model.Biaser(tables, self.core[corner].table_corner) for corner in self.corners}

    def point(self, corner, shape, fingers, current, name):
        """|VGS| and the operating point of a device that carries a current at its shape's bias"""
        biaser = self.biasers[corner]
        sizes = shape.sizes(fingers)
        try:
            vgs = biaser.gate(shape.device, sizes, current, shape.vds, shape.vsb, name)
            return vgs, biaser.point(shape.device, sizes, vgs, shape.vds, shape.vsb, name)
        except core_model.CornerFailure as failure:
            raise RrlError(f"at {corner}: {failure}") from None

    def sigma(self, corner, shape, gm_id, area):
        """Sigma in V of a pair's VGS difference at the corner's temperature"""
        a_vt, a_beta, rho = self.coefficients(shape.device, self.core[corner].temp)
        return mismatch.vgs_sigma(a_vt, a_beta, rho, gm_id, area)

    def capacitance(self, corner, side):
        return passives.capacitance(self.measured, corner, side, side)

    def correction(self, corner, fingers):
        """The correction pair's gm, range and offset term at one corner"""
        shape, core = self.spec.correction, self.core[corner]
        vgs, point = self.point(corner, shape, fingers, self.current, "XX1")
        gm_start = point["GM"]
        sigma = self.sigma(corner, shape, point["GM"] / point["ID"], shape.sizes(fingers).area)
        figures = {"correction_na": self.current * 1e9, "correction_vgs": vgs,
                   "correction_gm_id": point["GM"] / point["ID"], "gm_start_us": gm_start * 1e6,
                   "correction_sigma_mv": sigma * 1e3, "correction_mv": sigma * gm_start / core.gm1 * 1e3}

        # Range on the table's curve
        biaser = self.biasers[corner]
        sizes = shape.sizes(fingers)
        axis = biaser.table(shape.device, shape.finger_w).axes["VGS"]
        low, high = sorted((abs(float(axis[0])), abs(float(axis[-1]))))

        def current(gate):
            try:
                return biaser.point(shape.device, sizes, gate, shape.vds, shape.vsb, "XX1")["ID"]
            except core_model.CornerFailure as failure:
                raise RrlError(f"at {corner}: {failure}") from None

        try:
            span = difference_range(current, self.spec.swing, 2 * self.current, low, high)
        except RrlError as error:
            raise RrlError(f"at {corner}, the correction pair's range: {error}") from None

        # Gm at the core offset
        difference = core.gm1 * self.spec.core_offset
        if difference < span:
            gm_a = self.point(corner, shape, fingers, self.current + difference / 2, "XX1")[1]["GM"]
            gm_b = self.point(corner, shape, fingers, self.current - difference / 2, "XX2")[1]["GM"]
            gm_offset = pair_gm(gm_a, gm_b)
        else:
            gm_offset = 0.0
        figures.update(difference_3mv_na=difference * 1e9, gm_3mv_us=gm_offset * 1e6, range_na=span * 1e9)
        return figures

    def integrator(self, corner, fingers):
        """The integrator's input-referred offset sigma, its residual ripple and its gain at one corner"""
        spec = self.spec
        pair, load = spec.integrator, spec.load
        vgs, point = self.point(corner, pair, fingers, spec.integrator_current, "XI1")
        gm_pair = point["GM"]
        sigma_pair = self.sigma(corner, pair, gm_pair / point["ID"], pair.sizes(fingers).area)

        # Take the stack as one device of stack times the L
        def finger_gm_id(current):
            finger = self.point(corner, load, 1, current, "XLN1")[1]
            return finger["GM"] / finger["ID"]

        gm_id_load = stack_gm_id(finger_gm_id, spec.integrator_current, spec.stack)
        gm_load = gm_id_load * spec.integrator_current
        sigma_load = self.sigma(corner, load, gm_id_load, spec.stack * load.finger_w * load.length)
        term_load = sigma_load * gm_load / gm_pair
        sigma_int = math.hypot(sigma_pair, term_load)
        ripple = spec.sigmas * math.sqrt(2) * sigma_int
        gain = gm_pair / point["GDS"]
        return {"pair_vgs": vgs, "pair_gm_id": gm_pair / point["ID"], "pair_gm_us": gm_pair * 1e6,
                "pair_sigma_mv": sigma_pair * 1e3, "load_gm_id": gm_id_load, "load_gm_us": gm_load * 1e6,
                "load_sigma_mv": sigma_load * 1e3, "load_term_mv": term_load * 1e3, "sigma_int_mv": sigma_int * 1e3,
                "ripple_pp_mv": ripple * 1e3, "ripple_peak_mv": ripple / 2 * 1e3, "integrator_gain": gain,
                "integrator_gain_db": 20 * math.log10(gain)}

    def gains(self, corner, correction):
        """Gm T Cs / Cc at no offset and at the core offset, which k takes over Cint"""
        core = self.core[corner]
        cs = self.capacitance(corner, self.spec.sense_side)
        return tuple(gm * 1e-6 * self.period * cs / core.cc
                     for gm in (correction["gm_start_us"], correction["gm_3mv_us"]))

    def figures(self, corner, choice):
        """Every figure of one corner with the chosen sizes"""
        core = self.core[corner]
        correction = self.correction(corner, choice.correction_fingers)
        cs = self.capacitance(corner, self.spec.sense_side)
        cint = self.capacitance(corner, choice.cint_side)
        figures = {"gm1_us": core.gm1 * 1e6, "cc_pf": core.cc * 1e12, "core_offset_mv": core.offset_mv,
                   "cs_ff": cs * 1e15, "cint_ff": cint * 1e15}
        figures.update(correction)
        figures["k_start"] = loop_gain(correction["gm_start_us"] * 1e-6, self.period, cs, core.cc, cint)
        figures["k_3mv"] = loop_gain(correction["gm_3mv_us"] * 1e-6, self.period, cs, core.cc, cint)
        figures["offset_total_mv"] = math.hypot(core.offset_mv, correction["correction_mv"])
        figures.update(self.integrator(corner, choice.pair_fingers))
        return {name: figures[name] for name in FIGURES}


# Choice of sizes
def least_fingers(counts, values_at, limit_row, label, log=print):
    """The least count whose figure meets its row at every corner"""
    reached = []
    for count in counts:
        values = values_at(count)
        worst = greatest(values)
        log(f"  {label} x {count}: {limit_row.figure} {values[worst]:.4f} {limit_row.unit} at {worst}")
        if limit_row.judge(values[worst]):
            return count
        reached.append(values[worst])
    raise RrlError(f"no {label} count from {counts[0]} to {counts[-1]} meets {limit_row.figure} "
                   f"{limit_row.limit} at every corner; the least reached is {min(reached):.4g} {limit_row.unit}")


def choose(loop, log=print):
    spec = loop.spec

    # Correction pair first, because its Gm sets Cint
    low, high = spec.correction_fingers
    correction_count = least_fingers(
        list(range(low, high + 1)),
        lambda count: {corner: loop.correction(corner, count)["correction_mv"] for corner in loop.corners},
        row(spec, "correction_mv"), "correction fingers", log)

    # Integrator pair in even counts
    low, high = spec.pair_fingers
    counts = list(range(low + low % 2, high + 1, 2))
    if not counts:
        raise RrlError(f"{spec.path}: [choice] pair_fingers {low} to {high} holds no even count")
    pair_count = least_fingers(
        counts, lambda count: {corner: loop.integrator(corner, count)["sigma_int_mv"] for corner in loop.corners},
        row(spec, "sigma_int_mv"), "integrator pair fingers", log)

    # Cint that centres the loop gain
    gains = {corner: loop.gains(corner, loop.correction(corner, correction_count)) for corner in loop.corners}
    side = centred_side(spec.cint_sides, spec.centre, gains, loop.capacitance)
    log(f"  Cint side {side} um centres the loop gain on {spec.centre:g}, in the window {spec.window[0]:g} "
        f"to {spec.window[1]:g}")
    return Choice(side, pair_count, correction_count)


def judge(rows, results):
    """Each row's worst corner and whether it is met at every corner

    The loop gain's rows name the corner of the greatest k_start and of the least k_3mv, unless the
    row fails, when they name the corner furthest past it.
    """
    judged = []
    for entry in rows:
        values = {corner: figures[entry.figure] for corner, figures in results.items()}
        passed = all(entry.judge(value) for value in values.values())
        worst = PICKS.get(entry.figure, entry.worst)(values) if passed else entry.worst(values)
        judged.append((entry, worst, values[worst], passed))
    return judged


# Sizing file
def write_sizing(path, spec, loop, choice, results, judged, command):
    misses = [(entry, worst, value) for entry, worst, value, passed in judged if not passed]
    centre = math.sqrt(max(figures["k_start"] for figures in results.values())
                       * min(figures["k_3mv"] for figures in results.values()))
    lines = ["# Ripple-reduction loop sizing",
             f"# Generated by `{command}` (padim/rrl.py) from {spec.path.as_posix()} and "
             f"{spec.core_sizing.as_posix()}.",
             "# Do not edit; `make rrl` writes it, and `make rrl-check` rebuilds it and compares.",
             "",
             "[design]",
             f'spec = "{spec.path.as_posix()}"',
             f'core_sizing = "{spec.core_sizing.as_posix()}"',
             f"fchop = {loop.core_spec.fchop!r}",
             f"fold_draw = {loop.current!r}",
             f"cs_side = {spec.sense_side:g}",
             f"cint_side = {choice.cint_side}",
             f"pair_fingers = {choice.pair_fingers}",
             f"correction_fingers = {choice.correction_fingers}",
             f"load_stack = {spec.stack}",
             f"k_centre = {centre!r}",
             ""]
    if misses:
        for entry, worst, value in misses:
            lines += ["[[miss]]", f'figure = "{entry.figure}"', f'corner = "{worst}"', f"value = {value!r}",
                      f'limit = "{entry.limit}"', ""]
    else:
        lines += ["# Every row is met at every corner.", ""]
    for corner, figures in results.items():
        core = loop.core[corner]
        lines += [f"[corner.{corner}]", f'table_corner = "{core.table_corner}"', f"temp = {core.temp}"]
        lines += [f"{name} = {value!r}" for name, value in figures.items()]
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_predictions(path):
    """The per-corner figures of a sizing file that `padim rrl` wrote, by corner"""
    path = Path(path)
    if not path.is_file():
        raise RrlError(f"RRL sizing file {path} is missing; run `make rrl`")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RrlError(f"cannot read RRL sizing file {path}: {error}") from None
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise RrlError(f"RRL sizing file {path} has no [corner.NAME] tables")
    for name, figures in corners.items():
        missing = [figure for figure in ("k_start", "k_3mv", "range_na", "correction_mv", "sigma_int_mv")
                   if not isinstance(figures, dict) or not isinstance(figures.get(figure), (int, float))
                   or isinstance(figures.get(figure), bool)]
        if missing:
            raise RrlError(f"RRL sizing file {path}, corner {name!r}, has no number for {', '.join(missing)}")
    return corners


def printout(results, judged):
    columns = ("k_start", "k_3mv", "range_na", "correction_mv", "offset_total_mv", "sigma_int_mv",
               "ripple_peak_mv", "integrator_gain_db")
    widths = [max(len(name) + 2, 10) for name in columns]
    lines = [f"  {'corner':8}" + "".join(f"{name:>{width}}" for name, width in zip(columns, widths))]
    for corner, figures in results.items():
        lines.append(f"  {corner:8}" + "".join(f"{figures[name]:{width}.4f}" for name, width in zip(columns, widths)))
    lines += ["rows", f"  {'figure':16} {'worst corner':12} {'value':>10}  {'spec':18} verdict"]
    for entry, worst, value, passed in judged:
        lines.append(f"  {entry.figure:16} {worst:12} {value:10.4f}  {entry.limit:18} {'ok' if passed else 'MISS'}")
    return lines


def size(spec_path, out, tables_folder, command, log=print, workers=2):
    """Choose Cint and the two pairs' fingers, predict every corner and write the sizing file"""
    start = time.monotonic()
    spec = load(spec_path)
    log(f"padim rrl: {spec.path}, core {spec.core_sizing}, tables from {tables_folder}")
    loop = Loop(spec, TableCache(tables_folder), workers, log)

    log("choice of sizes")
    choice = choose(loop, log)
    results = {corner: loop.figures(corner, choice) for corner in loop.corners}
    judged = judge(window_rows(spec.window) + spec.rows, results)

    pair, correction = spec.integrator, spec.correction
    log(f"Cint {choice.cint_side} um square, integrator pair {choice.pair_fingers} x {pair.finger_w:g} um / "
        f"{pair.length:g} um a side, correction pair {choice.correction_fingers} x {correction.finger_w:g} um / "
        f"{correction.length:g} um a side")
    for line in printout(results, judged):
        log(line)
    path = write_sizing(out, spec, loop, choice, results, judged, command)
    log(f"wrote {path}")
    misses = [entry.figure for entry, _, _, passed in judged if not passed]
    if misses:
        log(f"padim rrl: {len(misses)} rows missed: {', '.join(misses)}")
    log(f"padim rrl: {time.monotonic() - start:.1f} s")
    return choice, results, judged
