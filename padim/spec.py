"""Op-amp specifications"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from padim import kit

# Sign-off corners and the table corners that hold them
CORNERS = {"tt": "tt27", "ss_cold": "ss-40", "ss_hot": "ss125", "ff_cold": "ff-40",
           "ff_hot": "ff125", "sf_cold": "sf-40", "fs_cold": "fs-40"}

DESIGN_KEYS = {"topology", "name", "supply", "common_mode", "ibias", "rload", "cload", "fchop",
               "sizing_corner", "corners", "pelgrom", "kit"}
ROW_KEYS = {"figure", "min", "max", "unit", "about"}

# Keys of [design] that a spec may leave out, with their values then
OPTIONAL_DESIGN = {"fold_draw": 0.0}

# The search's iteration limit (0 keeps the first cut), the weight of a row's shortfall against
# the supply current, both relative to their start values, the factor that bounds each variable
# around its first-cut value, and a guard band that the search keeps inside every row's limit, as a
# share of the limit, so that rounding to whole fingers can take some of it
SEARCH_DEFAULTS = {"iterations": 60, "penalty": 10.0, "reach": 2.0, "guard": 0.0}


class SpecError(ValueError):
    pass


@dataclass
class Row:
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""

    def judge(self, value):
        """True where the value meets the row; a missing value never does"""
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        """How far a value lies inside the row, negative past it, in the row's unit"""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def worst(self, values):
        """The corner whose value lies nearest to failing, or failing furthest

        A corner without a value (a device out of saturation, a node off the grid) or with a value
        that is not a number is worst of all.
        """
        missing = [corner for corner, value in values.items() if value is None or not math.isfinite(value)]
        if missing:
            return missing[0]
        return min(values, key=lambda corner: self.margin(values[corner]))


@dataclass
class Spec:
    path: Path
    topology: str
    name: str
    supply: float
    common_mode: float
    ibias: float
    rload: float
    cload: list
    fchop: float
    sizing_corner: str
    corners: list
    pelgrom: Path
    kit: str
    rows: list
    start: dict = field(default_factory=dict)
    search: dict = field(default_factory=dict)
    floors: list = field(default_factory=list)
    fold_draw: float = 0.0       # A drawn from each folding node, such as a correction pair's

    def table_corner(self, corner):
        return CORNERS[corner]


def number(path, where, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: {where}{key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{path}: {where}{key} must be greater than 0, not {value!r}")
    return float(value)


def load(path):
    """Read and check a spec file"""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"spec file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"cannot read spec file {path}: {error}") from None

    unknown = set(data) - {"design", "row", "start", "search", "floors"}
    if unknown:
        raise SpecError(f"{path}: unknown tables {', '.join(sorted(unknown))}; a spec holds [design], "
                        "[[row]], [start], [search] and [[floors]]")
    design = data.get("design")
    if not isinstance(design, dict):
        raise SpecError(f"{path} has no [design] table")
    unknown = set(design) - DESIGN_KEYS - set(OPTIONAL_DESIGN)
    missing = DESIGN_KEYS - set(design)
    if unknown or missing:
        raise SpecError(f"{path}: [design] " + "; ".join(
            part for part in (f"lacks {', '.join(sorted(missing))}" if missing else "",
                              f"has unknown keys {', '.join(sorted(unknown))}" if unknown else "") if part))

    # Kit and corners
    kit.kit_path(str(design["kit"]))
    corners = design["corners"]
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path}: [design] corners must be a list of corner names")
    for corner in corners + [design["sizing_corner"]]:
        if corner not in CORNERS:
            raise SpecError(f"{path}: no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    if design["sizing_corner"] not in corners:
        raise SpecError(f"{path}: the sizing corner {design['sizing_corner']} is not among the corners")

    supply = number(path, "[design] ", "supply", design["supply"])
    common_mode = number(path, "[design] ", "common_mode", design["common_mode"])
    if not 0 < common_mode < supply:
        raise SpecError(f"{path}: the common mode {common_mode:g} V lies outside the supply of {supply:g} V")
    if supply > kit.SUPPLY + 1e-9:
        raise SpecError(f"{path}: a supply of {supply:g} V exceeds the {kit.SUPPLY:g} V the tables cover")
    loads = design["cload"] if isinstance(design["cload"], list) else [design["cload"]]
    loads = [number(path, "[design] ", "cload", value, positive=False) for value in loads]
    if any(value < 0 for value in loads):
        raise SpecError(f"{path}: [design] cload must not be negative")

    # Rows
    rows = []
    for index, entry in enumerate(data.get("row", []), 1):
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: row {index} is not a table")
        unknown = set(entry) - ROW_KEYS
        if unknown:
            raise SpecError(f"{path}: row {index} has unknown keys {', '.join(sorted(unknown))}")
        if "figure" not in entry or not isinstance(entry["figure"], str):
            raise SpecError(f"{path}: row {index} names no figure")
        if "min" not in entry and "max" not in entry:
            raise SpecError(f"{path}: row {index} ({entry['figure']}) has neither min nor max")
        low = number(path, f"row {index} ", "min", entry["min"], False) if "min" in entry else None
        high = number(path, f"row {index} ", "max", entry["max"], False) if "max" in entry else None
        if low is not None and high is not None and low > high:
            raise SpecError(f"{path}: row {index} ({entry['figure']}) has min {low:g} above max {high:g}")
        rows.append(Row(entry["figure"], low, high, entry.get("unit", ""), entry.get("about", "")))
    if not rows:
        raise SpecError(f"{path} holds no [[row]]")
    figures = [row.figure for row in rows]
    twice = sorted({figure for figure in figures if figures.count(figure) > 1})
    if twice:
        raise SpecError(f"{path}: the figures {', '.join(twice)} have more than one row")

    start = data.get("start", {})
    if not isinstance(start, dict):
        raise SpecError(f"{path}: [start] is not a table")
    search = data.get("search", {})
    if not isinstance(search, dict):
        raise SpecError(f"{path}: [search] is not a table")
    unknown = set(search) - set(SEARCH_DEFAULTS)
    if unknown:
        raise SpecError(f"{path}: [search] has unknown keys {', '.join(sorted(unknown))}; it takes "
                        f"{', '.join(SEARCH_DEFAULTS)}")
    search = dict(SEARCH_DEFAULTS, **search)
    if isinstance(search["iterations"], bool) or not isinstance(search["iterations"], int) \
            or search["iterations"] < 0:
        raise SpecError(f"{path}: [search] iterations must be a whole number of at least 0, "
                        f"not {search['iterations']!r}")
    number(path, "[search] ", "penalty", search["penalty"])
    guard = number(path, "[search] ", "guard", search["guard"], positive=False)
    if not 0 <= guard < 0.5:
        raise SpecError(f"{path}: [search] guard must lie from 0 to below 0.5, not {guard!r}")
    if number(path, "[search] ", "reach", search["reach"]) <= 1:
        raise SpecError(f"{path}: [search] reach must exceed 1, not {search['reach']!r}")
    fold_draw = number(path, "[design] ", "fold_draw", design.get("fold_draw", OPTIONAL_DESIGN["fold_draw"]),
                       positive=False)
    if fold_draw < 0:
        raise SpecError(f"{path}: [design] fold_draw must not be negative, not {fold_draw!r}")
    floors = data.get("floors", [])
    if not isinstance(floors, list) or not all(isinstance(entry, dict) for entry in floors):
        raise SpecError(f"{path}: [[floors]] must be tables")
    return Spec(path, str(design["topology"]), str(design["name"]), supply, common_mode,
                number(path, "[design] ", "ibias", design["ibias"]),
                number(path, "[design] ", "rload", design["rload"]), loads,
                number(path, "[design] ", "fchop", design["fchop"]), design["sizing_corner"],
                list(corners), Path(design["pelgrom"]), str(design["kit"]), rows, start, search, floors,
                fold_draw)
