"""MiM capacitor and res_high_po at the locked corners"""

import tomllib

import pytest

from helpers import refused
from ngspice import KIT_LIB, ROOT, kit_parameter, run_deck
from padim import kit, passives
from padim.kit import KitError
from padim.passives import PassiveError

LIMITS = ROOT / "signoff" / "chopper_ia.limits.toml"

# Ratios against tt 27 C from an earlier session, R of res_high_po and C of the MiM
EARLIER = {"ff_cold": (0.830, 0.88), "ss_hot": (1.205, 1.126)}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    print(f"\n  padim passives into {folder}")
    return passives.measure(LIMITS, folder / "passives.toml", folder / "runs",
                            progress=lambda line: print(f"  {line}", flush=True))


def written(measured, tmp_path, edit):
    """A copy of the measured file, changed by edit"""
    path = tmp_path / "passives.toml"
    path.write_text(edit(measured.path.read_text()))
    return path


# Corner sections against the kit's own

@pytest.mark.parametrize("level, section", [("high", "hh"), ("low", "ll")])
@pytest.mark.parametrize("mismatch", [False, True])
def test_corner_section_equals_kit_section(level, section, mismatch):
    section = f"{section}_mm" if mismatch else section
    lines = kit.corner_section("tt", res=level, cap=level, mismatch=mismatch)
    own = kit.model_section(section)
    print(f"  tt, res {level}, cap {level}{', mismatch' if mismatch else ''} against {section}: "
          f"{len(lines)} lines")
    assert lines[1:] == own[1:]


def test_corner_section_equals_lib_hh():
    """A MiM and a resistor at tt with res and cap high print every digit that .lib hh prints"""
    body = ["vtop top 0 dc 0.6 ac 1",
            "xc top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1",
            "vbottom bottom 0 dc 0.6",
            "vhigh high 0 dc 0.6005",
            "xr high low 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1 m=1",
            "vlow low 0 dc 0.5995",
            ".control", "set num_threads=1", "set numdgt=15", "op", "let resistor = i(vlow)", "print resistor",
            "ac lin 1 1meg 1meg", "let plate = imag(i(vbottom))", "print plate", ".endc", ".end", ""]
    printed = {}
    for name, models in (("sections", "\n".join(kit.corner_section("tt", "high", "high"))),
                         ("lib", f".lib {KIT_LIB} hh")):
        figures = run_deck("\n".join([f"passives at hh by {name}", models, ".temp 27", *body]), f"hh-{name}")
        printed[name] = (figures["resistor"], figures["plate"])
        print(f"  {name}: resistor current {figures['resistor'][0]!r} A, plate current {figures['plate'][0]!r} A")
    assert printed["sections"] == printed["lib"]


# Values against a direct run of a third size

def test_third_size_at_ss_hot(measured):
    values = measured.values("ss_hot")
    corner = values.corner
    limits = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}["ss_hot"]
    assert (corner.process, corner.temp, corner.res, corner.cap) == (
        limits["process"], limits["temp"], limits["res"], limits["cap"])

    # A plate with w unequal to l and two of them, one unit of the feedback array, two parallel units
    deck = ["MiM and res_high_po of a third size at ss_hot",
            *kit.corner_section(corner.process, corner.res, corner.cap),
            f".temp {corner.temp:g}",
            "vtop top 0 dc 0.6 ac 1",
            "xc top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=45 mult=2 m=2",
            "vbottom bottom 0 dc 0.6",
            "vhigh high 0 dc 0.605",
            "xunit high unit 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1 m=1",
            "vunit unit 0 dc 0.595",
            "xpair1 high pair 0 sky130_fd_pr__res_high_po_0p69 l=33 mult=1 m=1",
            "xpair2 high pair 0 sky130_fd_pr__res_high_po_0p69 l=33 mult=1 m=1",
            "vpair pair 0 dc 0.595",
            ".control", "set num_threads=1", "set numdgt=15", "op",
            "let unit = 0.01 / i(vunit)", "let pair = 0.01 / i(vpair)", "print unit pair",
            "ac lin 1 10k 10k", "let plate = imag(i(vbottom)) / (2 * pi * 10e3)", "print plate",
            ".endc", ".end", ""]
    figures = run_deck("\n".join(deck), "third-size")
    cases = [("MiM 20 x 45 um, mult 2", passives.capacitance(measured, "ss_hot", 20, 45, mult=2),
              figures["plate"][0]),
             ("res 105 um", passives.resistance(measured, "ss_hot", 105), figures["unit"][0]),
             ("res 33 um, mult 2", passives.resistance(measured, "ss_hot", 33, mult=2), figures["pair"][0])]
    for label, value, direct in cases:
        print(f"  {label}: {value:.6e} from the coefficients, {direct:.6e} from ngspice, "
              f"{(value / direct - 1) * 100:+.4f} %")
    for label, value, direct in cases:
        assert value == pytest.approx(direct, rel=1e-3), label


def test_mim_coefficients_give_the_kit_parameters(measured):
    """At tt the square's p and q give the nominal sw_cap_mim_ca and sw_cap_mim_dw"""
    values = measured.values("tt")
    area = values.mim_q ** 2 * 1e-15
    grow = values.mim_p / values.mim_q
    nominal_area = kit_parameter("sw_cap_mim_ca", "parameters_cap_nom.spice")
    nominal_grow = kit_parameter("sw_cap_mim_dw", "parameters_cap_nom.spice") * 1e6
    print(f"  ca {area:.6e} F/um2 (kit {nominal_area:g}), dw {grow:.6f} um (kit {nominal_grow:g})")
    assert area == pytest.approx(nominal_area, rel=1e-6)
    assert grow == pytest.approx(nominal_grow, rel=1e-6)


def test_ratios_near_the_earlier_figures(measured):
    tt = measured.values("tt")
    for name, (resistor, capacitor) in EARLIER.items():
        values = measured.values(name)
        res_ratio = values.res_measured[-1] / tt.res_measured[-1]
        mim_ratio = values.mim_measured[-1] / tt.mim_measured[-1]
        print(f"  {name}: R ratio {res_ratio:.4f} (earlier {resistor}), C ratio {mim_ratio:.4f} "
              f"(earlier {capacitor})")
        assert res_ratio == pytest.approx(resistor, rel=0.02)
        assert mim_ratio == pytest.approx(capacitor, rel=0.02)


# Refusals of the corner section

def test_unknown_section_names_are_refused():
    refused(KitError, lambda: kit.corner_section("ss", res="typical"), "res", "'typical'", "nom, high, low")
    refused(KitError, lambda: kit.corner_section("ss", cap="hi"), "cap", "'hi'", "nom, high, low")


def test_section_without_nominal_passives_is_refused():
    refused(KitError, lambda: kit.corner_section("hh", "low", "low"), "'hh'", "parameters_res_nom.spice")


def test_missing_passive_file_is_refused(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    names = ["continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    for name in names + ["continuous/parameters_res_high.spice"]:
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* models\n")
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n" + "".join(f".include {name}\n" for name in names) + ".endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    refused(KitError, lambda: kit.corner_section("tt", "high", "high"), "parameters_cap_high.spice", "missing")


def test_corner_section_of_a_kit_not_on_this_machine_is_refused():
    refused(KitError, lambda: kit.corner_section("tt", kit="nokit"), "'nokit'", "not on this machine")


# Refusals of the passives file

def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "passives.toml"
    refused(PassiveError, lambda: passives.load(path), str(path), "missing")


def test_file_without_a_corner_is_refused(measured, tmp_path):
    text = measured.path.read_text()
    start = text.index("[corner.ss_hot]")
    end = text.index("[corner.", start + 1)
    path = written(measured, tmp_path, lambda text: text[:start] + text[end:])
    loaded = passives.load(path)
    refused(PassiveError, lambda: passives.capacitance(loaded, "ss_hot", 10, 10), str(path), "'ss_hot'")
    refused(PassiveError, lambda: passives.resistance(loaded, "ss_hot", 10), str(path), "'ss_hot'")

    path = written(measured, tmp_path, lambda text: text[:text.index("[corner.")])
    refused(PassiveError, lambda: passives.load(path), str(path), "lacks corner")


def test_garbled_file_is_refused(measured, tmp_path):
    path = written(measured, tmp_path, lambda text: text.replace("[corner.ss_hot]", "[corner.ss_hot"))
    refused(PassiveError, lambda: passives.load(path), str(path), "cannot read")


def test_non_numeric_value_is_refused(measured, tmp_path):
    def quoted(text):
        start = text.index("res_r1 = ", text.index("[corner.ss_hot]"))
        end = text.index("\n", start)
        return text[:start] + 'res_r1 = "' + text[start + 9:end] + '"' + text[end:]
    path = written(measured, tmp_path, quoted)
    refused(PassiveError, lambda: passives.load(path), str(path), "corner.ss_hot.res_r1", "numbers only")

    def listed(text):
        start = text.index("res_r0 = ", text.index("[corner.sf_cold]"))
        return text[:start] + "res_r0 = [522.4, 1]" + text[text.index("\n", start):]
    path = written(measured, tmp_path, listed)
    refused(PassiveError, lambda: passives.load(path), str(path), "corner.sf_cold.res_r0", "numbers only")

    def short(text):
        start = text.index("mim_measured = [", text.index("[corner.ff_cold]"))
        end = text.index("\n", start)
        return text[:start] + "mim_measured = [1e-13]" + text[end:]
    path = written(measured, tmp_path, short)
    refused(PassiveError, lambda: passives.load(path), str(path), "corner.ff_cold.mim_measured", "2 numbers")


def test_missing_key_is_refused(measured, tmp_path):
    def without(text):
        start = text.index("mim_q = ", text.index("[corner.tt]"))
        return text[:start] + text[text.index("\n", start) + 1:]
    path = written(measured, tmp_path, without)
    refused(PassiveError, lambda: passives.load(path), str(path), "corner.tt", "mim_q")


def test_coefficient_of_zero_is_refused(measured, tmp_path):
    def zero(text):
        start = text.index("mim_q = ", text.index("[corner.ss_cold]"))
        return text[:start] + "mim_q = 0" + text[text.index("\n", start):]
    path = written(measured, tmp_path, zero)
    refused(PassiveError, lambda: passives.load(path), str(path), "corner.ss_cold.mim_q", "greater than 0")


def test_device_without_size_is_refused(measured):
    refused(PassiveError, lambda: passives.capacitance(measured, "tt", 0, 10), "no area")
    refused(PassiveError, lambda: passives.resistance(measured, "tt", 10, mult=0), "mult", "0")


# Refusals of the limits and the run

def test_garbled_limits_are_refused(tmp_path):
    text = LIMITS.read_text()
    missing = tmp_path / "missing.limits.toml"
    refused(PassiveError, lambda: passives.measure(missing, tmp_path / "out.toml", tmp_path / "runs"),
            str(missing), "missing")

    unknown = tmp_path / "unknown.limits.toml"
    unknown.write_text(text.replace('res = "high"', 'res = "hi"', 1))
    refused(PassiveError, lambda: passives.measure(unknown, tmp_path / "out.toml", tmp_path / "runs"),
            "'ss_cold'", "'hi'")

    start = text.index("[[corner]]")
    no_tt = tmp_path / "no_tt.limits.toml"
    no_tt.write_text(text[:start] + text[text.index("[[corner]]", start + 1):])
    refused(PassiveError, lambda: passives.measure(no_tt, tmp_path / "out.toml", tmp_path / "runs"),
            str(no_tt), "'tt'")
    assert not (tmp_path / "out.toml").exists()


def test_unreadable_run_output_is_refused():
    good = ["res0 = 5.2e+03", "res1 = 3.8e+04", "cap0 = 2.0e-13", "cap1 = 1.8e-12"]
    print(f"  whole output: {passives.read_figures(chr(10).join(good), 'run.log')}")
    refused(PassiveError, lambda: passives.read_figures("\n".join(good[:3]), "run.log"), "run.log", "cap1")
    refused(PassiveError, lambda: passives.read_figures("\n".join(good + ["cap1 = 1.9e-12"]), "run.log"),
            "cap1", "twice")
    refused(PassiveError, lambda: passives.read_figures("\n".join(good[:3] + ["cap1 = nan"]), "run.log"),
            "cap1 = nan")
    refused(PassiveError, lambda: passives.read_figures("\n".join(good[:3] + ["cap1 = -1.8e-12"]), "run.log"),
            "cap1 = -1.8e-12")
    refused(PassiveError, lambda: passives.read_figures("\n".join(good[:3] + ["cap1 = 1.8x-12"]), "run.log"),
            "cap1", "not a number")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = passives.LockedCorner("tt", "tt", 27)
    refused(PassiveError, lambda: passives.run(corner, tmp_path / "tt"), "ngspice", "PATH")
