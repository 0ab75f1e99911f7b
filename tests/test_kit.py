"""The kit's sections as include lines"""

import subprocess
import tempfile
from pathlib import Path

import pytest

from helpers import refused
from ngspice import KIT_LIB, run_deck
from padim import kit
from padim.kit import KitError

DEVICES = """vd d 0 0.9
vg g 0 0.6
vdp dp 0 0.3
vgp gp 0 0.6
vsp sp 0 1.2
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 mult=4 m=4
xp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 mult=2 m=2
xn2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 mult=4 m=4
"""

CONTROL = """.control
set num_threads=1
set numdgt=15
op
print i(vd) i(vdp)
.endc
.end
"""


def op_deck(models, seed=None):
    lines = ["op currents of an nfet and a pfet", models, ".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n" + DEVICES + CONTROL


def printed_currents(text, name):
    """The two printed currents, as ngspice wrote them"""
    with tempfile.TemporaryDirectory(prefix=f"padim-{name}-") as folder:
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("i(vd)", "i(vdp)") and words[1] == "=":
            values[words[0]] = words[2]
    assert set(values) == {"i(vd)", "i(vdp)"}, f"{name}: no currents in\n{result.stdout}"
    return values


# Expansion against .lib, to every printed digit

@pytest.mark.parametrize("section, seed", [("tt", None), ("sf", None), ("tt_mm", 7)])
def test_expansion_equals_lib(section, seed):
    print(f"  {section}" + (f" with seed {seed}" if seed else ""))
    expanded = printed_currents(op_deck("\n".join(kit.model_section(section)), seed), f"{section}-sections")
    library = printed_currents(op_deck(f".lib {KIT_LIB} {section}", seed), f"{section}-lib")
    print(f"  includes {expanded}")
    print(f"  .lib     {library}")
    assert expanded == library


def test_mismatch_section_draws_a_mismatch():
    """Two equal nfets at tt_mm differ, so the seed and the mismatch switch reach the devices"""
    deck = "\n".join(["two equal nfets at tt_mm", *kit.model_section("tt_mm"), ".temp 27", ".option seed=7",
                      "vg g 0 0.6", "vd1 d1 0 0.9", "vd2 d2 0 0.9",
                      "x1 d1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 mult=1 m=1",
                      "x2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 mult=1 m=1",
                      ".control", "set num_threads=1", "op",
                      "let ratio = i(vd1) / i(vd2)", 'echo "ratio = $&ratio"', ".endc", ".end", ""])
    ratio = run_deck(deck, "mismatch-pair")["ratio"][0]
    print(f"  I1 / I2 = {ratio:.6f}")
    assert abs(ratio - 1) > 1e-4


def test_includes_are_absolute_and_under_the_kit():
    lines = kit.model_section("ss")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    print(f"  {len(includes)} includes, first {includes[0]}")
    assert includes and all(path.startswith(str(kit.pdk_root())) for path in includes)
    assert any(path.endswith("parameters_fet_ss.spice") for path in includes)
    assert ".param MC_MM_SWITCH=0" in lines


# Refusals

def test_missing_section_is_refused():
    refused(KitError, lambda: kit.model_section("nosection"), "'nosection'", str(KIT_LIB), "tt_mm")


def test_missing_library_is_refused(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    refused(KitError, lambda: kit.read_section(library, "tt"), str(library))


def test_kit_without_its_library_is_refused(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    refused(KitError, lambda: kit.model_section("tt"), "sky130.lib.spice", str(tmp_path))


def test_kit_not_on_this_machine_is_refused():
    refused(KitError, lambda: kit.model_section("tt", "nokit"), "'nokit'", "not on this machine")


def test_garbled_section_is_refused(tmp_path):
    (tmp_path / "models.spice").write_text("* models\n")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include models.spice\n.model bad nmos\n.endl tt\n"
                       ".lib ss\n.include missing.spice\n.endl ss\n"
                       ".lib ff\n.include models.spice\n")
    refused(KitError, lambda: kit.read_section(library, "tt"), "line 3", ".model bad nmos")
    refused(KitError, lambda: kit.read_section(library, "ss"), "missing.spice", "line 6")
    refused(KitError, lambda: kit.read_section(library, "ff"), "'ff'", ".endl")
