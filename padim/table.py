"""Lookup tables: storage, metadata and interpolation"""

import bisect
import json
import math
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from padim import kit
from padim.sweep import table_name

# Quantities interpolated on a log scale, because they grow exponentially in weak inversion
# The trans-capacitances CDG, CDS, CSG, CSD and CSS keep their sign and are interpolated linearly;
# CGS and CGD are stored as magnitudes. None of these holds the overlaps CGDO and CGSO, and CJD and
# CJS are the drain and source junctions.
LOG_QUANTITIES = {"ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "CGDO", "CGSO", "CJD", "CJS"}
STORED = ("ID", "GM", "GDS", "GMB", "VTH", "VDSAT", "CGG", "CGS", "CGD", "CDD",
          "CDG", "CDS", "CSG", "CSD", "CSS", "CGDO", "CGSO", "CJD", "CJS")
SCALED = {"ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD", "CDG", "CDS", "CSG", "CSD", "CSS",
          "CGDO", "CGSO", "CJD", "CJS", "STH", "SFL"}
DERIVED = ("GM_ID", "GM_GDS", "ID_W", "FT", "GMB_GM")
NOISE = ("STH", "SFL")
HEADER = ("device", "corner", "finger_w", "polarity", "grid")
GRID = ("L", "VGS", "VDS", "VSB", "NOISE_VGS")
TINY = 1e-30


class TableError(ValueError):
    pass


class Table:
    """One device at one corner and one finger width"""

    def __init__(self, path, device=None, finger_w=None, corner=None):
        self.path = Path(path)
        if not self.path.is_file():
            folder = self.path.parent
            present = sorted(entry.name for entry in folder.glob("*.npz")) if folder.is_dir() else []
            raise TableError(f"table file {self.path} is missing; {folder} holds "
                             f"{', '.join(present) or 'no tables'}")

        # Refuse anything but a zip archive before numpy tries it as a pickle
        if not zipfile.is_zipfile(self.path):
            raise TableError(f"table file {self.path} is no padim table, because it is not an npz "
                             "archive")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                fields = list(data.files)
                header = str(data["header"]) if "header" in fields else None
                self.data = {name: np.array(data[name]) for name in fields if name != "header"}
            self.header = json.loads(header) if header is not None else None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"cannot read table file {self.path}: {error}") from None

        # Header
        if self.header is None:
            raise TableError(f"table file {self.path} has no header; it holds {', '.join(fields)}")
        if not isinstance(self.header, dict):
            raise TableError(f"table file {self.path} has a header that is not a JSON object")
        missing = [key for key in HEADER if key not in self.header]
        missing += [f"grid {key}" for key in GRID
                    if "grid" in self.header and key not in self.header["grid"]]
        if missing:
            raise TableError(f"table file {self.path} has no {', '.join(missing)} in its header; "
                             f"the header holds {', '.join(self.header)}")

        self.device = self.header["device"]
        self.corner = self.header["corner"]
        self.finger_w = float(self.header["finger_w"])
        self.polarity = int(self.header["polarity"])
        if device is not None and kit.device(device).name != self.device:
            raise TableError(f"table file {self.path} holds {self.device}, not "
                             f"{kit.device(device).name}")
        if finger_w is not None and abs(float(finger_w) - self.finger_w) > 1e-9:
            raise TableError(f"table file {self.path} is for a finger width of "
                             f"{self.finger_w:g} um, not {finger_w:g} um")
        if corner is not None and kit.corner(corner).name != self.corner:
            raise TableError(f"table file {self.path} holds corner {self.corner}, not "
                             f"{kit.corner(corner).name}")

        # Fields and their shapes
        grid = self.header["grid"]
        self.axes = {name: np.asarray(grid[name], dtype=float) for name in ("L", "VGS", "VDS", "VSB")}
        shape = tuple(len(axis) for axis in self.axes.values())
        noise_shape = (len(self.axes["L"]), len(grid["NOISE_VGS"]))
        expected = {name: shape for name in STORED} | {name: noise_shape for name in NOISE}
        for name, wanted in expected.items():
            if name not in self.data:
                raise TableError(f"table file {self.path} has no {name}; it holds "
                                 f"{', '.join(self.data)}")
            if self.data[name].shape != wanted:
                raise TableError(f"table file {self.path} has {name} of shape "
                                 f"{self.data[name].shape}, not {wanted}")
        self._interpolators = {}

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.finger_w:g} um)"

    # Grid checks
    def _check(self, name, values):
        axis = self.axes[name]
        # Add 0.0 so that a pfet's grid edge prints as 0, not -0
        low, high = min(axis[0], axis[-1]) + 0.0, max(axis[0], axis[-1]) + 0.0
        values = np.asarray(values, dtype=float)
        if np.any(np.isnan(values)):
            raise TableError(f"{name} is not a number in a lookup of {self.device} at {self.corner}, "
                             f"{self.finger_w:g} um")
        if np.any(values < low - 1e-9) or np.any(values > high + 1e-9):
            bad = values[(values < low - 1e-9) | (values > high + 1e-9)].ravel()[0]
            raise TableError(f"{name} = {bad:g} is outside the grid of {self.device} at "
                             f"{self.corner}, {self.finger_w:g} um: {name} from {low:g} to {high:g}")
        return values

    def _interpolator(self, name):
        if name not in self._interpolators:
            values = self.data[name].astype(float)
            if name in LOG_QUANTITIES:
                values = np.log(np.maximum(np.abs(values), TINY))
            points = (np.log(self.axes["L"]), self.axes["VGS"], self.axes["VDS"], self.axes["VSB"])
            self._interpolators[name] = RegularGridInterpolator(points, values, method="linear")
        return self._interpolators[name]

    def _stored(self, name, length, vgs, vds, vsb):
        length, vgs, vds, vsb = np.broadcast_arrays(
            self._check("L", length), self._check("VGS", vgs), self._check("VDS", vds),
            self._check("VSB", vsb))
        points = np.stack([np.log(length), vgs, vds, vsb], axis=-1).reshape(-1, 4)
        values = self._interpolator(name)(points).reshape(length.shape)
        values = np.exp(values) if name in LOG_QUANTITIES else values
        return float(values) if values.ndim == 0 else values

    # Lookups
    def lookup(self, quantity, *, L, VGS=None, GM_ID=None, VDS, VSB=0.0, fingers=1):
        """A quantity at (L, VGS, VDS, VSB), or at a gm/ID in place of VGS

        Voltages are signed as the device sees them, so a pfet's VGS and VDS are negative.
        Currents, conductances and capacitances are per finger times fingers.
        """
        quantity = quantity.upper()
        if (VGS is None) == (GM_ID is None):
            raise TableError("give exactly one of VGS and GM_ID")
        if GM_ID is not None:
            VGS = self.lookup_vgs(GM_ID=GM_ID, L=L, VDS=VDS, VSB=VSB)

        def get(name):
            return self._stored(name, L, VGS, VDS, VSB)

        if quantity in STORED:
            value = get(quantity)
        elif quantity == "GM_ID":
            value = get("GM") / get("ID")
        elif quantity == "GM_GDS":
            value = get("GM") / get("GDS")
        elif quantity == "ID_W":
            value = get("ID") / self.finger_w
        elif quantity == "FT":
            value = get("GM") / (2 * np.pi * get("CGG"))
        elif quantity == "GMB_GM":
            value = get("GMB") / get("GM")
        elif quantity in NOISE:
            value = self.noise(quantity, L=L, VGS=VGS, VDS=VDS, VSB=VSB)
        else:
            raise TableError(f"no quantity {quantity!r}; the tables give "
                             f"{', '.join(STORED + DERIVED + ('STH', 'SFL'))}")
        if quantity in SCALED:
            value = value * fingers
        return value

    def operating_point(self, *, L, VGS, VDS, VSB=0.0, fingers=1):
        """Every stored quantity at one bias point, by the same interpolation as lookup

        One call interpolates all quantities together, about thirty times faster than a lookup
        each, which the sizing models need. Values are scaled by fingers as in lookup.
        """
        if not hasattr(self, "_stack"):
            self._build_stack()
        point = []
        for name, value, (low, high) in zip(GRID[:4], (L, VGS, VDS, VSB), self._stack_bounds):
            value = float(value)
            if not low - 1e-9 <= value <= high + 1e-9:
                self._check(name, value)
                raise TableError(f"{name} is not a number in a lookup of {self.device} at {self.corner}, "
                                 f"{self.finger_w:g} um")
            point.append(math.log(value) if name == "L" else value)

        # Cut out the cell that holds the point, on axes made ascending, and weigh its corners
        cell = []
        fractions = []
        for axis, value in zip(self._stack_axes, point):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            cell.append(slice(index, index + 2))
            fractions.append((value - axis[index]) / (axis[index + 1] - axis[index]))
        values = self._stack[tuple(cell)]
        for fraction in fractions:
            values = values[0] * (1.0 - fraction) + values[1] * fraction
        result = {}
        for index, name in enumerate(STORED):
            value = float(np.exp(values[index])) if name in LOG_QUANTITIES else float(values[index])
            result[name] = value * fingers if name in SCALED else value
        return result

    def _build_stack(self):
        points = [np.log(self.axes["L"]), self.axes["VGS"], self.axes["VDS"], self.axes["VSB"]]
        stack = []
        for name in STORED:
            values = self.data[name].astype(float)
            stack.append(np.log(np.maximum(np.abs(values), TINY)) if name in LOG_QUANTITIES else values)
        stack = np.stack(stack, axis=-1)
        for dimension, axis in enumerate(points):
            if axis[0] > axis[-1]:
                points[dimension] = axis[::-1]
                stack = np.flip(stack, axis=dimension)
        self._stack_axes = [axis.tolist() for axis in points]
        self._stack_bounds = [(min(axis[0], axis[-1]) + 0.0, max(axis[0], axis[-1]) + 0.0)
                              for axis in self.axes.values()]
        self._stack = np.ascontiguousarray(stack)

    def lookup_vgs(self, *, L, VDS, VSB=0.0, GM_ID=None, ID_W=None):
        """VGS at a gm/ID, on the branch above the gm/ID peak, or at a current density ID/W"""
        if (GM_ID is None) == (ID_W is None):
            raise TableError("give exactly one of GM_ID and ID_W")
        target_values = GM_ID if GM_ID is not None else ID_W
        target, length, vds, vsb = np.broadcast_arrays(
            np.asarray(target_values, dtype=float), self._check("L", L), self._check("VDS", VDS),
            self._check("VSB", VSB))
        vgs_axis = self.axes["VGS"]
        fine = np.linspace(vgs_axis[0], vgs_axis[-1], 4 * (len(vgs_axis) - 1) + 1)
        result = np.empty(target.shape)
        for index in np.ndindex(target.shape):
            where = (length[index], vds[index], vsb[index])
            current = self._stored("ID", where[0], fine, where[1], where[2])
            if GM_ID is not None:
                curve = self._stored("GM", where[0], fine, where[1], where[2]) / current
                peak = int(np.argmax(curve))
                name = "gm/ID"
            else:
                curve = current / self.finger_w
                peak = 0
                name = "ID/W"
            branch = curve[peak:]
            low, high = min(branch[0], branch[-1]), max(branch[0], branch[-1])
            if not low <= target[index] <= high:
                raise TableError(
                    f"{name} = {target[index]:g} is outside the range of {self.device} at "
                    f"{self.corner}, L = {where[0]:g} um, VDS = {where[1]:g} V, VSB = {where[2]:g} V"
                    f"{' on the branch above the gm/ID peak' if GM_ID is not None else ''}: "
                    f"{name} from {low:.3g} to {high:.3g}")

            # gm/ID falls and ID/W grows along the branch, so give np.interp a rising curve
            if branch[0] > branch[-1]:
                result[index] = np.interp(target[index], branch[::-1], fine[peak:][::-1])
            else:
                result[index] = np.interp(np.log(target[index]), np.log(branch), fine[peak:])
        return float(result) if result.ndim == 0 else result

    def noise(self, quantity, *, L, VGS, VDS=None, VSB=0.0):
        """Thermal (STH) or 1 Hz flicker (SFL) drain current noise in A2/Hz

        The noise grid has one VDS and no body bias, and a lookup at any other bias is refused.
        """
        grid = self.header["grid"]
        vds_noise = float(grid["NOISE_VDS"])
        vsb_noise = float(grid.get("NOISE_VSB", 0.0))
        if VDS is not None and np.any(np.abs(np.asarray(VDS, dtype=float) - vds_noise) > 1e-6):
            raise TableError(f"noise of {self.device} at {self.corner} is tabulated at VDS = "
                             f"{vds_noise:g} V only, not at VDS = {np.ravel(VDS)[0]:g} V")
        if np.any(np.abs(np.asarray(VSB, dtype=float) - vsb_noise) > 1e-6):
            raise TableError(f"noise of {self.device} at {self.corner} is tabulated at VSB = "
                             f"{vsb_noise:g} V only, not at VSB = {np.ravel(VSB)[0]:g} V")
        gates = np.asarray(grid["NOISE_VGS"], dtype=float)
        length = self._check("L", L)
        vgs = np.asarray(VGS, dtype=float)
        low, high = min(gates[0], gates[-1]) + 0.0, max(gates[0], gates[-1]) + 0.0
        if np.any(vgs < low - 1e-9) or np.any(vgs > high + 1e-9):
            raise TableError(f"VGS = {vgs.ravel()[0]:g} is outside the noise grid of {self.device} "
                             f"at {self.corner}: VGS from {low:g} to {high:g}")
        if quantity not in self._interpolators:
            values = np.log(np.maximum(self.data[quantity], TINY))
            self._interpolators[quantity] = RegularGridInterpolator(
                (np.log(self.axes["L"]), gates), values)
        length, vgs = np.broadcast_arrays(length, vgs)
        points = np.stack([np.log(length), vgs], axis=-1).reshape(-1, 2)
        values = np.exp(self._interpolators[quantity](points)).reshape(length.shape)
        return float(values) if values.ndim == 0 else values


class TableSet:
    """Tables of one device and finger width at several corners"""

    def __init__(self, folder, device, finger_w, corners=None):
        self.device = kit.device(device)
        self.finger_w = kit.finger_width(finger_w)
        folder = Path(folder)
        names = list(corners) if corners is not None else list(kit.CORNERS)
        self.tables = {}
        for name in names:
            corner = kit.corner(name)
            path = folder / table_name(self.device.name, corner.name, self.finger_w)
            if corners is None and not path.exists():
                continue
            self.tables[corner.name] = Table(path, self.device.name, self.finger_w, corner.name)
        if not self.tables:
            present = sorted(path.name for path in folder.glob("*.npz")) if folder.is_dir() else []
            raise TableError(f"no table of {self.device.name} at {self.finger_w:g} um in {folder}; "
                             f"it holds {', '.join(present) or 'no tables'}")

    def __getitem__(self, corner_name):
        if corner_name not in self.tables:
            raise TableError(f"no table of {self.device.name} at corner {corner_name!r}; tables "
                             f"exist at {', '.join(self.tables)}")
        return self.tables[corner_name]

    def lookup(self, quantity, **where):
        return {name: table.lookup(quantity, **where) for name, table in self.tables.items()}

    def lookup_vgs(self, **where):
        return {name: table.lookup_vgs(**where) for name, table in self.tables.items()}

    def slowest(self, *, L, ID_W, VDS, VSB=0.0):
        """The corner that needs the largest |VGS| for a current density, read from the tables"""
        needed = {name: abs(value) for name, value in
                  self.lookup_vgs(L=L, ID_W=ID_W, VDS=VDS, VSB=VSB).items()}
        return max(needed, key=needed.get), needed


class TableCache:
    """Tables of a folder, opened once each as they are asked for"""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.tables = {}
        self.measured = None

    def passives(self):
        """The passive devices at every sign-off corner, which `padim passives` keeps beside the tables"""
        if self.measured is None:
            from padim import passives
            self.measured = passives.load(self.folder / "passives.toml")
        return self.measured

    def get(self, device, corner, finger_w):
        key = (kit.device(device).name, kit.corner(corner).name, kit.finger_width(finger_w))
        if key not in self.tables:
            self.tables[key] = open_table(self.folder, *key)
        return self.tables[key]


def open_table(folder, device, corner, finger_w):
    """The table of one device, corner and finger width in a folder"""
    dev = kit.device(device)
    width = kit.finger_width(finger_w)
    section = kit.corner(corner).name
    return Table(Path(folder) / table_name(dev.name, section, width), dev.name, width, section)
