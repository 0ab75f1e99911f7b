"""Ripple-reduction loop model"""

import math
import re
import time
import tomllib
from types import SimpleNamespace

import pytest

from helpers import refused
from ngspice import ROOT
from padim import cli, rrl
from padim.rrl import RrlError
from padim.table import TableCache

SPEC = ROOT / "specs" / "rrl.toml"
SIZING = ROOT / "sizing" / "rrl.toml"
NETLIST = ROOT / "netlist" / "rrl.spice"
WINDOW = (0.25, 1.0)


def quiet(line):
    pass


def edited_spec(folder, old, new):
    """The RRL spec with one passage replaced, written to a folder"""
    text = SPEC.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {SPEC}"
    path = folder / "rrl.toml"
    path.write_text(text.replace(old, new))
    return path


# Sizing of the committed spec, once for the module
@pytest.fixture(scope="module")
def run(table_folder, tmp_path_factory):
    out = tmp_path_factory.mktemp("rrl") / "rrl.toml"
    start = time.monotonic()
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        spec = rrl.load("specs/rrl.toml")
        loop = rrl.Loop(spec, TableCache(table_folder), 2, print)
        choice = rrl.choose(loop, print)
        results = {corner: loop.figures(corner, choice) for corner in loop.corners}
        judged = rrl.judge(rrl.window_rows(spec.window) + spec.rows, results)
        rrl.write_sizing(out, spec, loop, choice, results, judged, "padim rrl specs/rrl.toml")
    print(f"\n  sizing at {len(loop.corners)} corners in {time.monotonic() - start:.1f} s: {choice}")
    return SimpleNamespace(spec=spec, loop=loop, choice=choice, results=results, judged=judged, out=out)


# Loop gain window
@pytest.mark.parametrize("value, inside", [(0.2499, False), (0.2501, True), (0.9999, True), (1.0001, False)])
def test_window_limits(value, inside):
    rows = rrl.window_rows(WINDOW)
    results = {"tt": {"k_start": 0.5, "k_3mv": 0.5}, "ss_hot": {"k_start": value, "k_3mv": value}}
    for entry, worst, reported, passed in rrl.judge(rows, results):
        print(f"  {entry.figure} = {value} at ss_hot: {'inside' if passed else 'outside'} the window")
        assert passed == inside
        if not inside:
            assert worst == "ss_hot" and reported == value


# Picks over corners
@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_picks_in_both_orders(first, second):
    for values in ({"tt": first, "ss_hot": second}, {"ss_hot": second, "tt": first}):
        high = "tt" if first > second else "ss_hot"
        low = "ss_hot" if high == "tt" else "tt"
        print(f"  {values}: greatest at {rrl.greatest(values)}, least at {rrl.least(values)}")
        assert rrl.greatest(values) == high
        assert rrl.least(values) == low

        # Judge the rows, each reporting its own pick
        results = {corner: {"k_start": value, "k_3mv": value / 2, "sigma_int_mv": value / 2}
                   for corner, value in values.items()}
        rows = rrl.window_rows(WINDOW) + [rrl.Row("sigma_int_mv", None, 0.47, "mV")]
        picked = {entry.figure: worst for entry, worst, _, _ in rrl.judge(rows, results)}
        assert picked == {"k_start": high, "k_3mv": low, "sigma_int_mv": high}


def test_pick_refuses_a_missing_value():
    refused(RrlError, lambda: rrl.greatest({"tt": 0.5, "ss_hot": float("nan")}), "ss_hot")
    refused(RrlError, lambda: rrl.least({"tt": None, "ss_hot": 0.5}), "tt")
    refused(RrlError, lambda: rrl.least({}), "no corner")


@pytest.mark.parametrize("swap", [False, True])
def test_side_centres_the_window(swap):
    # sqrt((1 - exp(-2000 / s^2)) (1 - exp(-800 / s^2))) comes nearest 0.5 at s = 42 um (0.4973)
    gains = {"tt": (2000.0, 1000.0), "ss_hot": (1500.0, 800.0)}
    if swap:
        gains = {"ss_hot": (2000.0, 1000.0), "tt": (1500.0, 800.0)}
    side = rrl.centred_side((5, 150), 0.5, gains, lambda corner, side: side ** 2)
    print(f"  {gains}: side {side} um")
    assert side == 42
    refused(RrlError, lambda: rrl.centred_side((5, 150), 0.5, {"tt": (2000.0, 0.0)}, lambda c, s: s ** 2),
            "k_3mv is 0")


# Equations
def test_pair_gm_against_a_hand_value():
    # 2 / (1/4 + 1/6) = 4.8
    value = rrl.pair_gm(4e-6, 6e-6)
    print(f"  gm 4 and 6 uS: Gm {value * 1e6:.6f} uS")
    assert value == pytest.approx(4.8e-6, rel=1e-12)
    assert rrl.pair_gm(6e-6, 4e-6) == pytest.approx(4.8e-6, rel=1e-12)
    assert rrl.pair_gm(5e-6, 5e-6) == pytest.approx(5e-6, rel=1e-12)
    refused(RrlError, lambda: rrl.pair_gm(0.0, 5e-6), "above 0")


def test_stack_against_a_hand_example():
    # EKV: gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))) with IC = I L / (I0 W); at IC = 2, gm/ID = 0.5 / (n UT)
    slope, width, unit = 0.035, 5.0, 0.4e-6 * 32 / (5.0 * 2)

    def ekv(current, length):
        coefficient = current * length / (unit * width)
        return 2 / (slope * (1 + math.sqrt(1 + 4 * coefficient)))

    stacked = rrl.stack_gm_id(lambda current: ekv(current, 8.0), 0.4e-6, 4)
    print(f"  4 x L 8 um at 0.4 uA: gm/ID {stacked:.4f}; one L 32 um device: {ekv(0.4e-6, 32.0):.4f}")
    assert stacked == pytest.approx(0.5 / slope, rel=1e-12)
    assert stacked == pytest.approx(ekv(0.4e-6, 32.0), rel=1e-12)


def test_range_on_an_exponential_curve():
    # Weak inversion: I_a - I_b = (I_a + I_b) tanh(swing / (2 n UT))
    slope, total = 0.04, 0.5e-6

    def current(gate):
        return 1e-15 * math.exp(gate / slope)

    for swing in (0.02, 0.05, 0.1):
        found = rrl.difference_range(current, swing, total, 0.0, 1.2)
        expected = total * math.tanh(swing / (2 * slope))
        print(f"  swing {swing * 1e3:g} mV: range {found * 1e9:.4f} nA, tanh law {expected * 1e9:.4f} nA")
        assert found == pytest.approx(expected, rel=0.02)


def test_range_with_the_lower_device_below_the_grid():
    # At the grid's foot the upper device already carries 1 uA, so the range is the least it can be
    def current(gate):
        return 1e-10 * math.exp(gate / 0.04)

    found = rrl.difference_range(current, 0.4, 0.5e-6, 0.0, 1.2)
    print(f"  range {found * 1e9:.4f} nA")
    assert found == pytest.approx(0.5e-6 - 2e-10, rel=1e-12)
    refused(RrlError, lambda: rrl.difference_range(lambda gate: 1e-15, 0.4, 0.5e-6, 0.0, 1.2), "less than")
    refused(RrlError, lambda: rrl.difference_range(current, 1.3, 0.5e-6, 0.0, 1.2), "does not fit")


def test_range_on_the_table_against_tanh(run):
    # A small swing keeps both devices in weak inversion, where n UT = ID / gm
    loop, corner, shape = run.loop, "tt", run.spec.correction
    fingers = run.choice.correction_fingers
    _, point = loop.point(corner, shape, fingers, loop.current, "XX1")
    slope = point["ID"] / point["GM"]
    biaser, sizes = loop.biasers[corner], shape.sizes(fingers)

    def current(gate):
        return biaser.point(shape.device, sizes, gate, shape.vds, shape.vsb, "XX1")["ID"]

    swing = 0.04
    found = rrl.difference_range(current, swing, 2 * loop.current, 0.0, 1.2)
    expected = 2 * loop.current * math.tanh(swing / (2 * slope))
    print(f"  n UT {slope * 1e3:.2f} mV: range {found * 1e9:.2f} nA, tanh law {expected * 1e9:.2f} nA")
    assert found == pytest.approx(expected, rel=0.05)


def test_least_fingers_at_the_limit():
    limit = rrl.Row("sigma_int_mv", None, 0.47, "mV")
    figures = {2: 0.4701, 4: 0.47, 6: 0.3}
    count = rrl.least_fingers([2, 4, 6], lambda count: {"tt": figures[count] - 0.1, "ss_hot": figures[count]},
                              limit, "pair", print)
    assert count == 4
    refused(RrlError, lambda: rrl.least_fingers([2], lambda count: {"tt": 0.4701}, limit, "pair", quiet),
            "no pair count", "0.4701")


# Spec file
def test_spec_refuses_a_missing_file(tmp_path):
    refused(RrlError, lambda: rrl.load(tmp_path / "none.toml"), "does not exist")


def test_command_refuses_a_missing_spec(tmp_path, capsys):
    code = cli.main(["rrl", str(tmp_path / "none.toml"), "--out", str(tmp_path / "rrl.toml")])
    message = capsys.readouterr().err
    print(f"  exit {code}: {message.strip()}")
    assert code == 1 and "does not exist" in message
    assert not (tmp_path / "rrl.toml").exists()


def test_spec_refuses_a_missing_key(tmp_path):
    path = edited_spec(tmp_path, "current = 0.4e-6            # A a side, the load bias XLS gives\n", "")
    refused(RrlError, lambda: rrl.load(path), "[integrator]", "lacks current")


@pytest.mark.parametrize("old, new, words", [
    ("side = 15.0 ", 'side = "ten" ', ("[sense] side", "'ten'")),
    ("centre = 0.6 ", "centre = 1.5 ", ("centre 1.5", "outside the window")),
    ("stack = 4 ", "stack = 4.5 ", ("[load] stack", "whole number")),
    ("window = [0.25, 1.0]", "window = [1.0, 0.25]", ("window", "two numbers")),
    ('device = "nfet_01v8_lvt"    # XX1', 'device = "nfet_9"    # XX1', ("[correction] device", "nfet_9")),
    ("max = 0.47", 'max = "0.47"', ("sigma_int_mv", "must be a number")),
    ('figure = "range_na"', 'figure = "range"', ("'range'", "no figure")),
    ("swing = 0.4 ", "swing = 0.4\nswing = 0.5 ", ("cannot read",)),
])
def test_spec_refuses_a_garbled_value(tmp_path, old, new, words):
    refused(RrlError, lambda: rrl.load(edited_spec(tmp_path, old, new)), *words)


def test_spec_needs_the_rows_of_the_choice(tmp_path):
    path = edited_spec(tmp_path, 'figure = "correction_mv"\nmax = 0.16', 'figure = "correction_mv"\nmin = 0.0')
    refused(RrlError, lambda: rrl.load(path), "correction_mv", "max")


def test_a_corner_missing_from_the_tables_fails(table_folder, tmp_path):
    # Hold the tt tables and the passives only, so that every other corner lacks its tables
    for source in table_folder.iterdir():
        if "_tt27_" in source.name or source.name == "passives.toml":
            (tmp_path / source.name).symlink_to(source)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        spec = rrl.load("specs/rrl.toml")
        refused(RrlError, lambda: rrl.Loop(spec, TableCache(tmp_path), 2, print), "has no figures at ss_cold",
                "ss-40", "is missing")


# Chosen sizes and their figures
def test_every_figure_of_tt_follows_its_equation(run):
    figures, core = run.results["tt"], run.loop.core["tt"]
    k = 1 - math.exp(-figures["gm_start_us"] * 1e-6 * run.loop.period / (figures["cc_pf"] * 1e-12)
                     * figures["cs_ff"] / figures["cint_ff"])
    print(f"  tt: k_start {figures['k_start']:.6f}, by hand {k:.6f}")
    assert figures["k_start"] == pytest.approx(k, rel=1e-12)
    assert figures["correction_mv"] == pytest.approx(
        figures["correction_sigma_mv"] * figures["gm_start_us"] / figures["gm1_us"], rel=1e-12)
    assert figures["sigma_int_mv"] == pytest.approx(math.hypot(figures["pair_sigma_mv"], figures["load_term_mv"]))
    assert figures["ripple_peak_mv"] == pytest.approx(3 * math.sqrt(2) * figures["sigma_int_mv"] / 2)
    assert figures["difference_3mv_na"] == pytest.approx(core.gm1 * 3e-3 * 1e9)
    # A 15 um square at tt from the passives file's mim_p and mim_q: (0.2121 + 1.4142 x 15)^2 = 459.1 fF
    assert figures["cs_ff"] == pytest.approx(459.1, rel=1e-3)
    assert 0 < figures["gm_3mv_us"] < figures["gm_start_us"]


def test_the_counts_are_the_least(run):
    loop, choice = run.loop, run.choice
    if choice.correction_fingers > 1:
        fewer = {corner: loop.correction(corner, choice.correction_fingers - 1)["correction_mv"]
                 for corner in loop.corners}
        print(f"  correction x {choice.correction_fingers - 1}: {max(fewer.values()):.4f} mV")
        assert max(fewer.values()) > 0.16
    assert choice.pair_fingers % 2 == 0
    fewer = {corner: loop.integrator(corner, choice.pair_fingers - 2)["sigma_int_mv"] for corner in loop.corners}
    print(f"  integrator pair x {choice.pair_fingers - 2}: {max(fewer.values()):.4f} mV")
    assert max(fewer.values()) > 0.47
    for entry, worst, value, passed in run.judged:
        print(f"  {entry.figure} {value:.4f} at {worst}: {'ok' if passed else 'MISS'}")


def test_the_side_is_the_nearest_whole_um(run):
    target = run.spec.centre if hasattr(run, "spec") else rrl.load(ROOT / "specs" / "rrl.toml").centre

    def moved(share, figures, corner, side):
        rate = -math.log(1 - share) * figures["cint_ff"] / run.loop.capacitance(corner, side) / 1e15
        return 1 - math.exp(-rate)

    def distance(side):
        k_start = max(moved(figures["k_start"], figures, corner, side) for corner, figures in run.results.items())
        k_3mv = min(moved(figures["k_3mv"], figures, corner, side) for corner, figures in run.results.items())
        return abs(math.log(math.sqrt(k_start * k_3mv) / target))

    side = run.choice.cint_side
    print(f"  side {side - 1}, {side}, {side + 1} um: {distance(side - 1):.4f}, {distance(side):.4f}, "
          f"{distance(side + 1):.4f}")
    assert distance(side) < distance(side - 1) and distance(side) < distance(side + 1)


def test_the_committed_sizing_equals_a_rebuild(run):
    rebuilt, committed = run.out.read_text(), SIZING.read_text()
    print(f"  {SIZING}: {len(committed.splitlines())} lines; the rebuild {len(rebuilt.splitlines())}")
    assert committed.startswith("# Ripple-reduction loop sizing\n# Generated by `padim rrl specs/rrl.toml`")
    assert "Do not edit" in committed.splitlines()[2]
    assert rebuilt == committed, "sizing/rrl.toml is stale; run `make rrl`"


def test_netlist_holds_the_sizes(run):
    design = tomllib.loads(SIZING.read_text())["design"]
    instances = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in ("XCS", "XCI1", "XCI2", "XI1", "XI2", "XX1", "XX2"):
            instances[words[0].upper()] = dict(re.findall(r"(\w+)=(\S+)", line))
    print(f"  sizing: {design}")
    print(f"  netlist: {instances}")
    wrong = []
    for name, side in (("XCS", design["cs_side"]), ("XCI1", design["cint_side"]), ("XCI2", design["cint_side"])):
        drawn = instances.get(name, {})
        if drawn.get("W") is None or float(drawn["W"]) != side or float(drawn.get("L", "nan")) != side:
            wrong.append(f"{name} W={drawn.get('W')} L={drawn.get('L')}, not {side:g}")
    for name, count in (("XI1", design["pair_fingers"]), ("XI2", design["pair_fingers"]),
                        ("XX1", design["correction_fingers"]), ("XX2", design["correction_fingers"])):
        drawn = instances.get(name, {})
        if drawn.get("mult") != str(count) or drawn.get("m") != str(count):
            wrong.append(f"{name} mult={drawn.get('mult')} m={drawn.get('m')}, not {count}")
    assert not wrong, f"{NETLIST.name} differs from {SIZING.name}: " + "; ".join(wrong)


# Predictions as the tests read them

def test_predictions_of_the_committed_file():
    corners = rrl.read_predictions(ROOT / "sizing" / "rrl.toml")
    print(f"  corners: {', '.join(corners)}")
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_cold"]


@pytest.mark.parametrize("text, words", [
    (None, ("is missing",)),
    ("[corner.tt\nk_start = 1", ("cannot read",)),
    ("[design]\nspec = 'x'\n", ("no [corner.NAME]",)),
    ("[corner.tt]\nk_start = 0.5\nk_3mv = 'low'\nrange_na = 500\ncorrection_mv = 0.1\nsigma_int_mv = 0.4\n",
     ("'tt'", "k_3mv")),
])
def test_predictions_refuse_a_missing_or_garbled_file(tmp_path, text, words):
    path = tmp_path / "rrl.toml"
    if text is not None:
        path.write_text(text)
    refused(RrlError, lambda: rrl.read_predictions(path), *words)
