"""The search that sizes an op-amp: least supply current subject to every row at every corner

scipy's SLSQP works on the logarithms of the topology's variables, bounded as the topology gives
them. A row that the first cut meets is a hard constraint at every corner, so the search never
buys current with it. A row that the first cut misses gets an elastic slack, the same at every
corner, that the objective weighs against the supply current, so that it is met where a design
within the bounds meets it and is otherwise missed by as little as the held rows allow, and named.
A corner whose bias fails (a node off a table's grid, a solution that does not settle) counts as
missing each row by its whole limit. No variable leaves a factor of two around the first cut:
with a factor of four the search of the core stepped into designs without a bias at tt, where
every gradient is zero, and stayed there. Gradients are forward differences, each from the
nodes of the point they start at.
"""

import math
import multiprocessing
import os
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

STEP = 1e-3            # forward-difference step of a variable's logarithm
FTOL = 1e-4           # SLSQP's goal for the change of the objective, whose start is 1 plus the penalties
TOLERANCE = 1e-4       # a shortfall below this share of a row's limit is SLSQP's tolerance, not a miss
DIGITS = 8             # significant digits of every number that SLSQP sees
FAILED = -1.0          # the margin of every row at a corner without a bias, relative to the limit


class SearchError(RuntimeError):
    pass


@dataclass
class Outcome:
    values: dict                 # variable -> value at the end
    design: object               # the design at the end, fingers continuous
    results: dict                # corner -> model result
    shortfalls: dict             # row figure -> the slack at the end, relative to its limit
    iterations: int
    evaluations: int
    seconds: float
    status: int
    message: str
    history: list = field(default_factory=list)


def quantised(values, digits=DIGITS):
    """Values to a number of significant digits, so that SLSQP sees the same numbers where the
    model's last bits differ between machines"""
    values = np.asarray(values, dtype=float)
    finite = np.isfinite(values) & (values != 0)
    scale = 10.0 ** np.floor(np.log10(np.where(finite, np.abs(values), 1.0)))
    return np.where(finite, np.round(values / scale, digits - 1) * scale, values)


def relative_margin(row, value):
    """A row's margin relative to its limit; positive inside"""
    limit = row.minimum if row.minimum is not None else row.maximum
    return row.margin(value) / max(abs(limit), 1e-12)


def constraint_values(model, row, result):
    """The values that a row holds at one corner: one figure, or one a device where the model
    splits a least-of figure such as the headroom slack, whose least switches between devices"""
    split = getattr(model, "SPLIT_FIGURES", {})
    if row.figure in split:
        return split[row.figure](result)
    return [result.figures[row.figure]]


class Problem:
    """Objective and constraints of the search at a vector of log values and slacks"""

    def __init__(self, model, spec, tables, coefficients, base, variables, rz_gm):
        self.model, self.spec, self.tables, self.coefficients = model, spec, tables, coefficients
        self.base, self.variables, self.rz_gm = base, variables, rz_gm
        self.names = [variable.name for variable in variables]
        self.origin = np.log([variable.start for variable in variables])
        self.rows = spec.rows
        split = getattr(model, "SPLIT_FIGURES", {})
        self.widths = [len(model.DEVICES) if row.figure in split else 1 for row in self.rows]
        self.offsets = np.cumsum([0] + self.widths)
        self.guesses = {}
        self.cache = {}
        self.evaluations = 0
        self.supply_start = None
        self.pool = None

    def values(self, z):
        return {name: float(math.exp(origin + step)) for name, origin, step
                in zip(self.names, self.origin, z[:len(self.names)])}

    def evaluate(self, z, keep=False):
        """Supply current and the margin of every row at every corner at a point, cached"""
        key = np.asarray(z[:len(self.names)], dtype=float).tobytes()
        if key in self.cache:
            return self.cache[key]
        self.evaluations += 1
        values = self.values(z)
        margins = np.full((int(self.offsets[-1]), len(self.spec.corners)), FAILED)
        results = {}
        try:
            design = self.model.design_at(values, self.base, self.spec, self.tables, self.rz_gm)
        except self.model.CornerFailure:
            design = None
        supply = None
        if design is not None:
            for column, corner in enumerate(self.spec.corners):
                result = self.model.figures(design, self.spec, corner, self.tables, self.coefficients,
                                            guess=self.guesses.get(corner))
                results[corner] = result
                if result.failure:
                    continue
                for row_index, row in enumerate(self.rows):
                    values = constraint_values(self.model, row, result)
                    if len(values) != self.widths[row_index]:
                        raise SearchError(f"{row.figure} gives {len(values)} values, not {self.widths[row_index]}")
                    margins[self.offsets[row_index]:self.offsets[row_index + 1], column] = [
                        relative_margin(row, value) - self.spec.search["guard"] for value in values]
                if keep:
                    self.guesses[corner] = result.nodes
            sizing = results[self.spec.sizing_corner]
            if not sizing.failure:
                supply = sizing.figures["supply_ua"]
        if supply is None:
            # No bias at the sizing corner: the current of the start, so that only the rows steer
            supply = self.supply_start if self.supply_start is not None else math.inf
        entry = (supply, margins, design, results)
        self.cache[key] = entry
        return entry

    def objective(self, z):
        supply, *_ = self.evaluate(z)
        return float(quantised(supply / self.supply_start
                               + self.spec.search["penalty"] * float(np.sum(z[len(self.names):]))))

    def expand(self, slacks):
        """Each row's slack on every one of its constraint lines"""
        return np.repeat(np.asarray(slacks), self.widths)

    def constraints(self, z):
        _, margins, *_ = self.evaluate(z)
        return quantised((margins + self.expand(z[len(self.names):])[:, None]).ravel())

    def row_margins(self, margins):
        """The least margin of each row over its lines and corners"""
        return np.array([margins[self.offsets[index]:self.offsets[index + 1]].min()
                         for index in range(len(self.rows))])

    def gradients(self, z):
        """Forward differences of the objective and the constraints, the slacks' parts exact"""
        z = np.asarray(z, dtype=float)
        supply, margins, *_ = self.evaluate(z, keep=True)
        count = len(self.names)
        d_objective = np.zeros(len(z))
        d_constraints = np.zeros((margins.size, len(z)))
        shifted = []
        for index in range(count):
            point = z.copy()
            point[index] += STEP
            shifted.append(point)
        for index, (supply_2, margins_2) in enumerate(self.map(shifted)):
            d_objective[index] = (supply_2 - supply) / self.supply_start / STEP
            d_constraints[:, index] = (margins_2 - margins).ravel() / STEP
        d_objective[count:] = self.spec.search["penalty"]
        corners = len(self.spec.corners)
        for row_index in range(len(self.rows)):
            d_constraints[self.offsets[row_index] * corners:self.offsets[row_index + 1] * corners,
                          count + row_index] = 1.0
        return quantised(d_objective), quantised(d_constraints)

    def map(self, points):
        """Supply and margins at several points, in worker processes where there are any"""
        if self.pool is None:
            return [self.evaluate(point)[:2] for point in points]
        self.evaluations += len(points)
        return self.pool.map(_evaluate_in_worker, [(point, self.guesses) for point in points])

    def worst(self, z):
        """The least margin of a point without its slacks, its row and its corner"""
        return min((self.worst_of(z, row) for row in self.rows), key=lambda entry: entry[0])

    def worst_of(self, z, row):
        """The least margin of one row at a point, its figure and its corner"""
        _, margins, *_ = self.evaluate(z)
        index = self.rows.index(row)
        block = margins[self.offsets[index]:self.offsets[index + 1]]
        line, column = np.unravel_index(int(np.argmin(block)), block.shape)
        return float(block[line, column]), row.figure, self.spec.corners[column]


# The problem of the running search, which forked workers inherit with its open tables
_PROBLEM = None


def _evaluate_in_worker(job):
    point, guesses = job
    _PROBLEM.guesses = guesses
    _PROBLEM.cache.clear()
    supply, margins, *_ = _PROBLEM.evaluate(point)
    return supply, margins


def search(model, spec, tables, coefficients, base, rz_gm, log=print, workers=None):
    """Run the search from a first cut and return its outcome; the design keeps continuous fingers

    The columns of each gradient are shared among worker processes, one a core unless told; the
    result does not depend on their number.
    """
    variables = model.search_variables(base, spec, tables)
    problem = Problem(model, spec, tables, coefficients, base, variables, rz_gm)
    log("search variables (start, bounds)")
    for variable in variables:
        log(f"  {variable.name:16} {variable.start:11.5g}  {variable.low:11.5g} to {variable.high:<11.5g}  "
            f"{variable.why}")

    count = len(variables)
    z0 = np.concatenate([np.zeros(count), np.zeros(len(spec.rows))])
    supply, margins, _, results = problem.evaluate(z0, keep=True)
    failed = [corner for corner, result in results.items() if result.failure]
    if failed:
        log("corners without a bias at the start: " + "; ".join(f"{corner}: {results[corner].failure}"
                                                                  for corner in failed))
    else:
        log(f"every corner has a bias at the start ({', '.join(spec.corners)})")
    if not math.isfinite(supply):
        raise SearchError(f"the start has no bias at the sizing corner {spec.sizing_corner}: "
                          f"{results[spec.sizing_corner].failure}")
    problem.supply_start = supply
    # Rows that the first cut meets are held; the others start at the first cut's shortfall
    z0[count:] = np.maximum(0.0, -problem.row_margins(margins))
    elastic = [row.figure for row, slack in zip(spec.rows, z0[count:]) if slack > 0]
    for row, slack in zip(spec.rows, z0[count:]):
        if slack > 0:
            _, figure, corner = problem.worst_of(z0, row)
            log(f"the first cut misses {figure} by {slack * 100:.2f} % of its limit at {corner}; the search "
                "weighs its shortfall against the supply current")
    if not elastic:
        log("the first cut meets every row, and the search holds them all")

    # No variable moves further than the spec's reach from its first-cut value
    reach = math.log(spec.search["reach"])
    bounds = [(max(math.log(variable.low) - origin, -reach), min(math.log(variable.high) - origin, reach))
              for variable, origin in zip(variables, problem.origin)]
    bounds += [(0.0, None) if slack > 0 else (0.0, 0.0) for slack in z0[count:]]
    history = []
    started = time.monotonic()

    def progress(z):
        supply_now, *_ = problem.evaluate(z)
        least, figure, corner = problem.worst(z)
        history.append((len(history) + 1, supply_now, least, figure, corner))
        log(f"  iteration {len(history):3d}: supply {supply_now:8.4f} uA at {spec.sizing_corner}, worst "
            f"{figure} at {corner} ({least * 100:+.2f} % of its limit), {problem.evaluations} evaluations")

    cache = {}

    def gradients(z):
        key = np.asarray(z, dtype=float).tobytes()
        if key not in cache:
            cache.clear()
            cache[key] = problem.gradients(z)
        return cache[key]

    workers = workers or len(os.sched_getaffinity(0))
    log(f"search: SLSQP, at most {spec.search['iterations']} iterations, penalty {spec.search['penalty']:g} "
        f"on each row's shortfall, gradients on {workers} processes")
    progress(z0)
    global _PROBLEM
    _PROBLEM = problem
    if workers > 1 and spec.search["iterations"] > 0:
        problem.pool = multiprocessing.get_context("fork").Pool(workers)
    try:
        if spec.search["iterations"] > 0:
            answer = minimize(problem.objective, z0, jac=lambda z: gradients(z)[0], method="SLSQP", bounds=bounds,
                              constraints=[{"type": "ineq", "fun": problem.constraints,
                                            "jac": lambda z: gradients(z)[1]}],
                              options={"maxiter": spec.search["iterations"], "ftol": FTOL},
                              callback=progress)
            z, status, message, iterations = answer.x, int(answer.status), str(answer.message), int(answer.nit)
        else:
            z, status, message, iterations = z0, 0, "no iterations asked for; the first cut stands", 0
    finally:
        if problem.pool is not None:
            problem.pool.terminate()
            problem.pool = None
        _PROBLEM = None
    seconds = time.monotonic() - started
    supply, margins, design, results = problem.evaluate(z)
    if design is None:
        raise SearchError(f"the search ended on a design without a bias at {spec.sizing_corner} "
                          f"(scipy status {status}: {message})")
    least = problem.row_margins(margins)
    shortfalls = {row.figure: float(-least[index]) if -least[index] > TOLERANCE else 0.0
                  for index, row in enumerate(spec.rows)}
    log("search ended at")
    for name, value in problem.values(z).items():
        log(f"  {name:16} {value:11.5g}")
    log(f"search ended after {iterations} iterations, {problem.evaluations} evaluations of all "
        f"{len(spec.corners)} corners in {seconds:.1f} s: scipy status {status}, {message}")
    return Outcome(problem.values(z), design, results, shortfalls, iterations, problem.evaluations, seconds,
                   status, message, history)
