"""The SKY130 kit as padim uses it"""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str            # short name, as in the tables
    model: str           # the kit's subcircuit
    polarity: int        # +1 for an nfet, -1 for a pfet
    l_min: float         # um
    w_min: float         # um
    lengths: tuple       # um, the table grid


@dataclass(frozen=True)
class Corner:
    process: str
    temp: int

    @property
    def name(self):
        return f"{self.process}{self.temp}"


# ngspice, as padim runs it, puts an L on one of the kit's L bin edges in the lower bin, and the
# binned models jump at the edge (the nfet's gds by about 15 % at 2 um). Each grid therefore holds
# every edge twice, on it and one 5 nm step above, and a lookup between the two is off the 5 nm
# layout grid. Below 1 um, where VT rolls off with L, no step is wider than a factor of 1.2, and
# more steps stand where the models bend (the nfet just above 2 um).
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 1, 0.15, 0.42,
                            (0.15, 0.165, 0.18, 0.185, 0.2, 0.225, 0.25, 0.255, 0.28, 0.31, 0.35,
                             0.42, 0.5, 0.505, 0.6, 0.75, 0.87, 1.0, 1.005, 1.25, 1.5, 2.0, 2.005,
                             2.03, 2.07, 2.12, 2.2, 2.3, 2.4, 2.8, 3.3, 4.0, 4.005, 5.6, 8.0)),
    # The design allows no pfet shorter than 0.35 um
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", -1, 0.35, 0.42,
                            (0.35, 0.385, 0.42, 0.46, 0.5, 0.505, 0.55, 0.6, 0.67, 0.75, 0.87, 1.0,
                             1.005, 1.25, 1.5, 1.505, 2.0, 2.005, 2.4, 2.8, 4.0, 4.005, 4.7, 5.6,
                             8.0)),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
CORNERS = {corner.name: corner for corner in
           (Corner(process, temp) for process in PROCESSES for temp in TEMPERATURES)}

# One table a finger width; the kit's model bins change at 0.42, 0.55, 1, 3, 5 and 7 um
FINGER_WIDTHS = (1.0, 2.0, 5.0)
SUPPLY = 1.2


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit="sky130A"):
    """The kit's folder, refusing a kit that is not on this machine"""
    root = pdk_root()
    path = root / kit
    if not kit.startswith("sky130") or not path.is_dir():
        present = sorted(entry.name for entry in root.iterdir()) if root.is_dir() else []
        raise KitError(f"kit {kit!r} is not on this machine; {root} holds "
                       f"{', '.join(present) or 'nothing'}, and padim knows only sky130A")
    return path


def model_library(kit="sky130A"):
    """The combined model library, whose sections padim reads"""
    library = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"kit {kit!r} has no model library {library}")
    return library


def read_section(library, section):
    """The lines of one section of a model library, with each include by its absolute path

    ngspice reads every section of a library that a deck names with .lib (seconds before the first
    analysis here), so padim writes the chosen section's own lines into its decks instead.
    """
    library = Path(os.path.abspath(library))
    if not library.is_file():
        raise KitError(f"no model library {library}")
    lines = library.read_text().splitlines()
    heads = {words[1]: index for index, words in enumerate(line.split() for line in lines)
             if len(words) == 2 and words[0].lower() == ".lib"}
    if section not in heads:
        raise KitError(f"{library} has no section {section!r}; its sections are {', '.join(heads)}")

    # Copy the section, writing includes by their absolute path
    start = heads[section]
    model = [f"* section {section} of {library}"]
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".endl" and words[1] == section:
            return model
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            model.append(line.strip())
        elif words[0].lower() == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise KitError(f"{library}, line {number}: section {section!r} includes {path}, which is missing")
            model.append(f".include {path}")
        else:
            raise KitError(f"{library}, line {number}: a line that padim does not read in section "
                           f"{section!r}: {line.strip()}")
    raise KitError(f"{library}: section {section!r} has no .endl")


def model_section(section, kit="sky130A"):
    """The model lines of one section of the kit, for a deck in place of .lib"""
    return read_section(model_library(kit), section)


def device(name):
    key = name.removeprefix("sky130_fd_pr__")
    if key not in DEVICES:
        raise KitError(f"no device {name!r}; padim knows {', '.join(DEVICES)}")
    return DEVICES[key]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def finger_width(width):
    for known in FINGER_WIDTHS:
        if abs(width - known) < 1e-6:
            return known
    raise KitError(f"no table at a finger width of {width:g} um; padim makes tables at finger "
                   f"widths of {', '.join(f'{w:g}' for w in FINGER_WIDTHS)} um")


def check_size(dev, length, width):
    """Refuse an L or finger width that the kit or the design does not allow"""
    if length < dev.l_min - 1e-9:
        raise KitError(f"{dev.name}: L = {length:g} um is below the least L of {dev.l_min:g} um")
    if width < dev.w_min - 1e-9:
        raise KitError(f"{dev.name}: W = {width:g} um is below the least W of {dev.w_min:g} um")


# Resistor and capacitor sections, by the names of the locked corners and of the kit's rescap files
RESCAP_SECTIONS = {"nom": "typical", "high": "high", "low": "low"}


def corner_section(process, res="nom", cap="nom", mismatch=False, kit="sky130A"):
    """The model lines of a process section with its own resistor and capacitor sections

    The kit's process sections (ss, ff, ...) hold resistors and capacitors at nominal, while a
    sign-off corner may put them high or low. The section's nominal parameter files and rescap
    models are swapped for those of res and cap ("nom", "high" or "low"); mismatch takes the
    process's _mm section.
    """
    for kind, value in (("res", res), ("cap", cap)):
        if value not in RESCAP_SECTIONS:
            raise KitError(f"no {kind} section {value!r}; the {kind} sections are "
                           f"{', '.join(RESCAP_SECTIONS)}")
    section = f"{process}_mm" if mismatch else process
    library = model_library(kit)
    lines = model_section(section, kit)

    # Files to swap, relative to the library
    rescap = f"rescap/res_{RESCAP_SECTIONS[res]}__cap_{RESCAP_SECTIONS[cap]}"
    swaps = {"continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
             "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
             "rescap/res_typical__cap_typical.spice": f"{rescap}.spice",
             "rescap/res_typical__cap_typical__lin.spice": f"{rescap}__lin.spice"}

    # Replace each nominal include, which the section must hold exactly once
    for old, new in swaps.items():
        old_line = f".include {library.parent / old}"
        new_path = library.parent / new
        found = [index for index, line in enumerate(lines) if line == old_line]
        if len(found) != 1:
            held = f"includes {old} {len(found)} times" if found else f"does not include {old}"
            raise KitError(f"section {section!r} of {library} {held}, so its res and cap cannot be set")
        if not new_path.is_file():
            raise KitError(f"res {res} and cap {cap} need {new_path}, which is missing")
        lines[found[0]] = f".include {new_path}"
    lines[0] += f", res {res}, cap {cap}"
    return lines
