"""padim verify against hand values and second runs"""

import dataclasses
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from types import ModuleType, SimpleNamespace

import numpy as np
import pytest

from helpers import refused
from ngspice import ROOT, models
from padim import kit, size
from padim import spec as specs
from padim import verify
from padim.size import SizingError
from padim.spec import Row
from padim.table import TableCache
from padim.topology import folded_cascode as model
from padim.verify import Line, Report, Run, VerifyError

SPEC = ROOT / "specs" / "core.toml"
SIZING = ROOT / "sizing" / "core.toml"
CORNER = "tt"

# The frequencies of corner_deck's AC runs, 40 a decade from 0.01 Hz to 1 GHz
GRID = np.logspace(-2, 9, 11 * 40 + 1)

SOURCE_RESISTANCE = 100e3


def replaced(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the deck"
    return text.replace(old, new)


def single_pole(frequency, a0, pole_hz):
    return a0 / (1 + 1j * np.asarray(frequency) / pole_hz)


def two_poles(frequency, a0, first_hz, second_hz):
    s = 1j * np.asarray(frequency)
    return a0 / ((1 + s / first_hz) * (1 + s / second_hz))


def crossing(function, low, high):
    """The frequency between low and high where |T| falls through unity, by bisection on log f"""
    assert abs(function(low)) > 1 > abs(function(high))
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Loop figures on loop gains by hand

def test_single_pole():
    a0, pole = 1e5, 2 * math.pi * 10.0
    figures = verify.loop_figures(GRID, single_pole(GRID, a0, pole / (2 * math.pi)))
    unity = a0 * pole / (2 * math.pi)
    print(f"  a0 {a0:g}, pole {pole:.4g} rad/s: unity {figures['unity_hz'] / 1e6:.5f} MHz against "
          f"{unity / 1e6:.5f} by hand, margin {figures['pm_deg']:.4f} deg against 90, "
          f"GBW {figures['gbw_hz'] / 1e6:.5f} MHz, DC gain {figures['dc_gain']:.6g}")
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.05)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.005)
    assert figures["gbw_hz"] == pytest.approx(unity, rel=0.005)
    assert figures["dc_gain"] == pytest.approx(a0, rel=1e-6)


def test_two_poles_crossing_at_the_second():
    a0, first = 1e5, 10.0

    # Place the second pole where |T| is exactly 1
    second = first * math.sqrt(a0 ** 2 / 2 - 1)
    margin = 45 + math.degrees(math.atan(first / second))
    figures = verify.loop_figures(GRID, two_poles(GRID, a0, first, second))
    print(f"  poles {first:g} Hz and {second / 1e3:.3f} kHz: unity {figures['unity_hz'] / 1e3:.3f} kHz, "
          f"margin {figures['pm_deg']:.4f} deg against {margin:.4f} by hand")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["unity_hz"] == pytest.approx(second, rel=0.005)


def test_margin_read_at_the_first_crossing():
    a0, first, peak, quality = 1e5, 10.0, 3e6, 5.0

    # A resonance above the first crossing lifts |T| over unity a second time
    def loop(frequency):
        ratio = np.asarray(frequency) / peak
        return a0 / (1 + 1j * np.asarray(frequency) / first) / (1 - ratio ** 2 + 1j * ratio / quality)

    def phase(frequency):
        ratio = frequency / peak
        return -math.degrees(math.atan(frequency / first)) - math.degrees(math.atan2(ratio / quality, 1 - ratio ** 2))

    early = crossing(loop, 1e5, 2e6)
    late = crossing(loop, peak, 1e8)
    above = np.abs(loop(GRID[(GRID > early) & (GRID < late)])).max()
    figures = verify.loop_figures(GRID, loop(GRID))
    print(f"  |T| falls through 1 at {early / 1e6:.4f} MHz (margin {180 + phase(early):.3f} deg), rises to "
          f"{above:.3f} and falls again at {late / 1e6:.4f} MHz (margin {180 + phase(late):.3f} deg)")
    print(f"  loop_figures: unity {figures['unity_hz'] / 1e6:.4f} MHz, margin {figures['pm_deg']:.3f} deg")
    assert above > 1.5
    assert figures["unity_hz"] == pytest.approx(early, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 + phase(early), abs=0.2)
    assert abs((180 + phase(late)) - (180 + phase(early))) > 90


@pytest.mark.parametrize("margin", [59.9, 60.1])
def test_margin_verdict_at_the_row(margin):
    unity, first = 1.3e6, 10.0

    # Put the second pole where the margin at an off-grid unity frequency is the one asked
    lag = 180 - margin - math.degrees(math.atan(unity / first))
    second = unity / math.tan(math.radians(lag))
    a0 = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
    figures = verify.loop_figures(GRID, two_poles(GRID, a0, first, second))
    row = Row("pm_deg_3p", minimum=60, unit="deg")
    verdict = row.judge(figures["pm_deg"])
    print(f"  margin {margin} deg by hand, {figures['pm_deg']:.4f} deg measured at "
          f"{figures['unity_hz'] / 1e6:.4f} MHz: {'met' if verdict else 'miss'} against {row.limit}")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert verdict == (margin > 60)


def three_poles(frequency, a0, pole_hz):
    return a0 / (1 + 1j * np.asarray(frequency) / pole_hz) ** 3


@pytest.mark.parametrize("decibels", [9.9, 10.1])
def test_gain_margin_verdict_at_the_row(decibels):
    """Three equal poles cross -180 degrees at sqrt(3) times the pole, where |T| = a0 / 8"""
    pole = 1e5
    a0 = 8 / 10 ** (decibels / 20)
    figures = verify.loop_figures(GRID, three_poles(GRID, a0, pole))
    row = Row("gain_margin_db_0p5p", minimum=10, unit="dB")
    verdict = row.judge(figures["gain_margin_db"])
    print(f"  gain margin {decibels} dB by hand at {pole * math.sqrt(3) / 1e3:.2f} kHz, "
          f"{figures['gain_margin_db']:.4f} dB measured at {figures['phase_crossover_hz'] / 1e3:.2f} kHz: "
          f"{'met' if verdict else 'miss'} against {row.limit}")
    assert figures["phase_crossover_hz"] == pytest.approx(pole * math.sqrt(3), rel=0.01)
    assert figures["gain_margin_db"] == pytest.approx(decibels, abs=0.02)
    assert verdict == (decibels > 10)


def test_gain_margin_without_a_phase_crossover_is_no_pass():
    figures = verify.loop_figures(GRID, two_poles(GRID, 1e5, 10.0, 1e6))
    print(f"  two poles: gain margin {figures['gain_margin_db']}, {figures['gain_margin_note']}")
    assert figures["gain_margin_db"] is None
    assert "never crosses -180 degrees" in figures["gain_margin_note"]
    assert not Row("gain_margin_db_0p5p", minimum=10).judge(figures["gain_margin_db"])


@pytest.mark.parametrize("case", ["stays above unity", "starts below unity", "falling frequencies",
                                  "two points"])
def test_loop_refused(case):
    frequency, loop = GRID, single_pole(GRID, 1e5, 10.0)
    if case == "stays above unity":
        loop = single_pole(GRID, 1e12, 10.0)
    elif case == "starts below unity":
        loop = single_pole(GRID, 0.5, 10.0)
    elif case == "falling frequencies":
        frequency, loop = GRID[::-1], loop[::-1]
    else:
        frequency, loop = GRID[:2], loop[:2]
    print(f"  {case}:")
    refused(VerifyError, lambda: verify.loop_figures(frequency, loop))


def test_loop_with_a_gap_cannot_pass():
    loop = single_pole(GRID, 1e5, 10.0)
    loop[200] = np.nan
    try:
        figures = verify.loop_figures(GRID, loop)
    except VerifyError as error:
        print(f"  VerifyError: {error}")
        return
    print(f"  one NaN below the crossing: margin {figures['pm_deg']}")
    assert not Row("pm_deg_3p", minimum=60).judge(figures["pm_deg"])


def test_positive_feedback_fails_the_margin_row():
    loop = -single_pole(GRID, 1e5, 10.0)
    try:
        figures = verify.loop_figures(GRID, loop)
    except VerifyError as error:
        print(f"  VerifyError: {error}")
        return
    verdict = Row("pm_deg_3p", minimum=60).judge(figures["pm_deg"])
    print(f"  T = -1e5 / (1 + jf / 10 Hz): margin {figures['pm_deg']:.2f} deg, "
          f"{'met' if verdict else 'miss'} against >= 60")
    assert not verdict


def test_run_above_the_probe_refused():
    frequency = GRID[GRID >= 1e5]
    loop = single_pole(frequency, 1e5, 10.0)
    try:
        figures = verify.loop_figures(frequency, loop)
    except VerifyError as error:
        print(f"  VerifyError: {error}")
        return
    print(f"  run from 100 kHz: GBW {figures['gbw_hz'] / 1e6:.4f} MHz against 1 MHz, "
          f"DC gain {figures['dc_gain']:.4g} against 1e5")
    pytest.fail("a loop gain that does not reach down to the 20 kHz probe was measured")


# Noise density

def test_noise_interpolation():
    frequency = 5e3 * 10 ** (np.arange(41) / 20)

    # Flicker only, then flicker over a white floor
    flicker = (30e-9) ** 2 * 50e3
    white = (20e-9) ** 2
    for at in (50e3, 37e3, 5e3, 5e5):
        read = verify.noise_at(frequency, np.sqrt(flicker / frequency), at)
        hand = math.sqrt(flicker / at)
        print(f"  1/f at {at / 1e3:g} kHz: {read * 1e9:.5f} nV/rtHz against {hand * 1e9:.5f} by hand")
        assert read == pytest.approx(hand, rel=1e-9)
    read = verify.noise_at(frequency, np.sqrt(flicker / frequency + white), 37e3)
    hand = math.sqrt(flicker / 37e3 + white)
    print(f"  1/f and white at 37 kHz: {read * 1e9:.5f} nV/rtHz against {hand * 1e9:.5f} by hand")
    assert read == pytest.approx(hand, rel=0.001)


@pytest.mark.parametrize("at, order", [(4.9e3, "rising"), (5.1e5, "rising"), (50e3, "falling")])
def test_noise_outside_the_run_refused(at, order):
    frequency = 5e3 * 10 ** (np.arange(41) / 20)
    spectrum = np.full_like(frequency, 30e-9)
    if order == "falling":
        frequency, spectrum = frequency[::-1], spectrum[::-1]
    print(f"  {at / 1e3:g} kHz on {order} frequencies:")
    refused(VerifyError, lambda: verify.noise_at(frequency, spectrum, at), "Hz")


# Second runs at tt

def injection_deck(spec, corner):
    """Loop gain of the follower by voltage and by current injection, and by the inductor break with a
    second op-amp's INN as OUT's load"""
    table_corner = kit.corner(spec.table_corner(corner))
    supply, ibias, rload = f"{spec.supply:g}", f"{spec.ibias:g}", f"{spec.rload:g}"
    lines = [f"core loop gain by injection at {corner}",
             models(table_corner.process),
             f".temp {table_corner.temp}",
             ".include core.spice",
             f"vdd vdd 0 {supply}",
             f"vcm inp 0 dc {spec.common_mode:g}",
             f"vhalf half 0 {spec.supply / 2:g}"]
    for index in (1, 2, 3, 4):
        lines += [f"ibias{index} vdd ibias{index} {ibias}", f"rload{index} out{index} half {rload}"]
    for index in (1, 2, 3):
        lines.append(f"cload{index} out{index} 0 {spec.cload[0]:g}")
    lines += ["* Voltage injection in series from OUT to INN",
              "x1 inp inn1 out1 ibias1 vdd 0 core",
              "vinject inn1 out1 dc 0 ac 1",
              "* Current injection into the joint of OUT and INN",
              "x2 inp inn2 out2 ibias2 vdd 0 core",
              "vsense_out out2 joint2 0",
              "vsense_inn joint2 inn2 0",
              "iinject 0 joint2 dc 0 ac 1",
              "* Inductor break as in corner_deck, with the INN of x4 loading OUT as the follower's own INN would",
              "x3 inp inn3 out3 ibias3 vdd 0 core",
              "lfeed3 out3 inn3 1e9",
              "cfeed3 inn3 drive3 1",
              "vdrive3 drive3 0 dc 0 ac 1",
              "x4 inp out3 out4 ibias4 vdd 0 core",
              ".control",
              "set num_threads=1",
              "op"]
    for index in (1, 2, 3):
        lines += [f"let out{index}_v = v(out{index})", f'echo "out{index}_v = $&out{index}_v"']
    for index, load in enumerate(spec.cload):
        if index:
            lines += [f"alter cload{node} {load:g}" for node in (1, 2, 3)]
        lines += [f"ac dec 40 {verify.AC_START:g} {verify.AC_STOP:g}",
                  f"write loop{index}.raw v(out1) v(inn1) i(vsense_out) i(vsense_inn) v(out3) v(inn3)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def setup():
    spec = dataclasses.replace(specs.load(SPEC), corners=[CORNER])
    design, _ = size.read_sizing(SIZING, model)
    return SimpleNamespace(spec=spec, design=design, core=verify.subcircuit(model, design))


@pytest.fixture(scope="module")
def runs(setup, tmp_path_factory):
    """The corner deck at tt and its three variants, two at a time"""
    work = tmp_path_factory.mktemp("verify")
    spec, core = setup.spec, setup.core
    deck = verify.corner_deck(model, spec, CORNER)
    decks = {
        "corner": deck,
        "injection": injection_deck(spec, CORNER),
        "resistor": replaced(deck, f"vcm inp 0 dc {spec.common_mode:g} ac 0",
                             f"vcm source 0 dc {spec.common_mode:g} ac 0\n"
                             f"rsource source inp {SOURCE_RESISTANCE:g}"),
        "swapped": replaced(deck, "x1 inp inn out", "x1 inn inp out"),
    }
    start = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        done = list(pool.map(lambda item: verify.run_one(Run(item[0], work / item[0], item[1], core)),
                             decks.items()))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    print(f"\n  {len(done)} ngspice runs in {time.monotonic() - start:.1f} s: "
          + ", ".join(f"{run.name} {run.seconds:.1f} s" for run in done))
    by_name = {run.name: run for run in done}
    simulated = verify.simulated_corner(model, spec, by_name["corner"])
    return SimpleNamespace(simulated=simulated, **by_name)


def injection_loops(runs, index):
    """Loop gains of one load: voltage injection, both injections combined and the loaded inductor break"""
    frequency, traces = verify.read_trace(runs.injection.folder / f"loop{index}.raw",
                                          ["v(out1)", "v(inn1)", "i(vsense_out)", "i(vsense_inn)",
                                           "v(out3)", "v(inn3)"])
    voltage = -traces["v(out1)"] / traces["v(inn1)"]

    # Take both currents as leaving the joint: ngspice counts a source's current into its + node
    toward_out = -traces["i(vsense_out)"]
    toward_inn = traces["i(vsense_inn)"]
    current = toward_out / toward_inn
    combined = (voltage * current - 1) / (voltage + current + 2)
    loaded = -traces["v(out3)"] / traces["v(inn3)"]
    return frequency, voltage, combined, loaded


def test_runs_biased(runs):
    for index in (1, 2, 3):
        value = runs.injection.figures[f"out{index}_v"][0]
        print(f"  injection deck: OUT of x{index} at {value:.6f} V")
        assert value == pytest.approx(0.6, abs=1e-3)
    print(f"  corner deck: OUT at {runs.corner.figures['v_out'][0]:.6f} V")
    assert runs.corner.figures["v_out"][0] == pytest.approx(0.6, abs=1e-3)


VOLTAGE_INJECTION_MISS = ("voltage injection alone reads T + Zout/Zin, and Zout/Zin is about 0.11j near the "
                          "crossover, so it reads the margin 7 degrees high at 0.5 pF and 6 degrees high at 3 pF "
                          "against both injections and corner_deck, which agree within 0.1 degree")
LOADS = [pytest.param(0, marks=pytest.mark.xfail(strict=True, reason=VOLTAGE_INJECTION_MISS)),
         pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=VOLTAGE_INJECTION_MISS))]


@pytest.mark.parametrize("index", LOADS)
def test_margin_by_voltage_injection(runs, setup, index):
    key = model.load_key(setup.spec.cload[index])
    frequency, voltage, _, _ = injection_loops(runs, index)
    injected = verify.loop_figures(frequency, voltage)
    first = runs.simulated[f"pm_deg_{key}"]
    print(f"  {key}: margin {injected['pm_deg']:.3f} deg by voltage injection, {first:.3f} deg by "
          f"corner_deck; unity {injected['unity_hz'] / 1e6:.4f} and {runs.simulated[f'unity_mhz_{key}']:.4f} MHz")
    assert abs(injected["pm_deg"] - first) <= 2.0


@pytest.mark.parametrize("index", [0, 1])
def test_loop_gain_two_ways(runs, setup, index):
    key = model.load_key(setup.spec.cload[index])
    frequency, voltage, combined, loaded = injection_loops(runs, index)
    both = verify.loop_figures(frequency, combined)
    replica = verify.loop_figures(frequency, loaded)
    unity = runs.simulated[f"unity_mhz_{key}"] * 1e6
    print(f"  {key}: both injections {both['pm_deg']:.3f} deg at {both['unity_hz'] / 1e6:.4f} MHz; inductor "
          f"break with the INN load {replica['pm_deg']:.3f} deg at {replica['unity_hz'] / 1e6:.4f} MHz; "
          f"corner_deck unity {unity / 1e6:.4f} MHz")
    assert both["pm_deg"] == pytest.approx(replica["pm_deg"], abs=0.1)
    assert both["unity_hz"] == pytest.approx(replica["unity_hz"], rel=0.005)
    assert both["dc_gain"] == pytest.approx(runs.simulated["dc_gain"], rel=0.01)
    assert unity == pytest.approx(both["unity_hz"], rel=0.1)


@pytest.mark.parametrize("index", [0, 1])
def test_margin_against_the_follower_loop(runs, setup, index):
    key = model.load_key(setup.spec.cload[index])
    frequency, _, combined, _ = injection_loops(runs, index)
    both = verify.loop_figures(frequency, combined)
    first = runs.simulated[f"pm_deg_{key}"]
    print(f"  {key}: margin {first:.3f} deg by corner_deck, {both['pm_deg']:.3f} deg by both injections, "
          f"{first - both['pm_deg']:+.3f} deg")
    assert abs(first - both["pm_deg"]) <= 2.0


def test_noise_with_source_resistor(runs, setup):
    spec = setup.spec
    temp = kit.corner(spec.table_corner(CORNER)).temp
    base = runs.simulated["noise_nv"] * 1e-9
    frequency, traces = verify.read_trace(runs.resistor.folder / "noise.raw", ["inoise_spectrum"])
    with_resistor = verify.noise_at(frequency, traces["inoise_spectrum"], spec.fchop)
    thermal = 4 * verify.BOLTZMANN * (temp + 273.15) * SOURCE_RESISTANCE
    hand = math.sqrt(base ** 2 + thermal)
    print(f"  at {spec.fchop / 1e3:g} kHz and {temp} C: {base * 1e9:.3f} nV/rtHz alone, 4kTR {math.sqrt(thermal) * 1e9:.3f} nV/rtHz, "
          f"{with_resistor * 1e9:.3f} with 100 kOhm at INP against {hand * 1e9:.3f} by hand "
          f"(ratio {with_resistor / hand:.4f})")
    assert with_resistor == pytest.approx(hand, rel=0.03)


def test_swapped_inputs_give_no_valid_margin(runs, setup):
    row = Row("pm_deg", minimum=60, unit="deg")
    print(f"  swapped inputs: OUT at {runs.swapped.figures['v_out'][0]:.6f} V")
    for index, load in enumerate(setup.spec.cload):
        frequency, traces = verify.read_trace(runs.swapped.folder / f"ac{index}.raw", ["v(out)", "v(inn)"])
        loop = -traces["v(out)"] / traces["v(inn)"]

        # The 1e9 H inductor's reactance across OUT leads the phase by 0.35 degrees at 0.01 Hz, which puts
        # the swapped loop at -179.7 degrees rather than +179.9, so the margin lands near -90 and not +270
        start = math.degrees(np.angle(loop[0]))
        try:
            figures = verify.loop_figures(frequency, loop)
        except VerifyError as error:
            print(f"  {model.load_key(load)}: VerifyError: {error}")
            continue
        print(f"  {model.load_key(load)}: |T| {figures['dc_gain']:.4g} at {start:.2f} deg, margin "
              f"{figures['pm_deg']:.2f} deg, {'met' if row.judge(figures['pm_deg']) else 'miss'} against {row.limit}")
        assert not 0 <= figures["pm_deg"] <= 180
        assert not row.judge(figures["pm_deg"])


def test_gain_and_bandwidth_against_the_op(runs, setup, table_folder):
    spec, design, simulated = setup.spec, setup.design, runs.simulated
    op = simulated["op"]
    predicted = size.evaluate(model, design, spec, TableCache(table_folder), size.Coefficients(ROOT / spec.pelgrom))
    report = Report(spec, model, design, predicted, {CORNER: simulated}, [], 0.0, {}, [], 0.0)
    for figure, corner, hand, value in report.hand_checks():
        print(f"  {figure} at {corner}: {value:.6g} simulated, {hand:.6g} from the op run, ratio {value / hand:.4f}")
        assert value == pytest.approx(hand, rel=0.02)

    # First-stage gain and supply current from the op run
    cascode = op["gm_m4b"] + op["gmbs_m4b"]
    share = cascode / (cascode + op["gds_m3b"] + op["gds_m1b"])
    r_up = (1 + cascode / op["gds_m4b"]) / (op["gds_m3b"] + op["gds_m1b"]) + 1 / op["gds_m4b"]
    r_down = (1 + (op["gm_m5b"] + op["gmbs_m5b"]) / op["gds_m5b"]) / op["gds_m6b"] + 1 / op["gds_m5b"]
    a1 = op["gm_m1b"] * share * r_up * r_down / (r_up + r_down)
    supply = (sum(op[f"id_{name}"] for name in ("m3a", "m3b", "m8", "mb3", "mb4", "mb7")) + spec.ibias) * 1e6
    print(f"  a1: {simulated['a1']:.6g} simulated, {a1:.6g} from the op run; supply {simulated['supply_ua']:.4f} uA, "
          f"{supply:.4f} uA from the VDD devices and IBIAS")
    assert simulated["a1"] == pytest.approx(a1, rel=0.02)
    assert simulated["supply_ua"] == pytest.approx(supply, rel=0.01)

    # gm1 against the prediction with the current tables
    coefficients = size.Coefficients(ROOT / spec.pelgrom)
    predicted = size.evaluate(model, design, spec, TableCache(table_folder), coefficients)[CORNER]
    assert predicted.failure is None, predicted.failure
    print(f"  gm1: {simulated['gm1_us']:.4f} uS simulated, {predicted.figures['gm1_us']:.4f} uS predicted")
    assert simulated["gm1_us"] == pytest.approx(predicted.figures["gm1_us"], rel=0.01)


@pytest.mark.parametrize("least, other", [("M5B", "M7"), ("M7", "M5B")])
def test_least_slack_either_order(runs, setup, least, other):
    figures = {name: list(values) for name, values in runs.corner.figures.items()}

    # Give two devices the least slack of all, 10 and 20 mV
    for name, slack in ((least, 0.010), (other, 0.020)):
        figures[f"vds_{name.lower()}"] = [abs(figures[f"vdsat_{name.lower()}"][0]) + slack]
    run = Run("corner", runs.corner.folder, "", "", figures=figures)
    simulated = verify.simulated_corner(model, setup.spec, run)
    print(f"  {least} at 10 mV, {other} at 20 mV: least slack {simulated['slack_mv']:.3f} mV in "
          f"{simulated['slack_device']}")
    assert simulated["slack_device"] == least
    assert simulated["slack_mv"] == pytest.approx(10.0, abs=1e-6)


def test_run_without_an_op_figure_refused(runs, setup):
    figures = {name: values for name, values in runs.corner.figures.items() if name != "gm_m1b"}
    run = Run("corner", runs.corner.folder, "", "", figures=figures)
    refused(VerifyError, lambda: verify.simulated_corner(model, setup.spec, run), "gm_m1b")


# Planted faults

def test_shorted_supply_fails(tmp_path):
    deck = "\n".join(["shorted supply", "vdd vdd 0 1.2", "vshort vdd 0 0", "rload vdd 0 1k",
                      ".control", "set num_threads=1", "op", "let supply_v = v(vdd)",
                      'echo "supply_v = $&supply_v"', ".endc", ".end", ""])
    run = Run("short", tmp_path / "short", deck, "")
    refused(VerifyError, lambda: verify.run_one(run), "short")
    assert not (run.folder / "done.json").exists()


def divider_deck(top="1k"):
    return "\n".join(["divider", "vin in 0 1", f"rtop in mid {top}", "rbottom mid 0 1k", ".control",
                      "set num_threads=1", "dc vin 0 1 0.5", "write sweep.raw v(mid)", "op",
                      "let mid_v = v(mid)", 'echo "mid_v = $&mid_v"', ".endc", ".end", ""])


def test_run_output_refused(runs, tmp_path):
    run = verify.run_one(Run("divider", tmp_path / "divider", divider_deck(), ""))
    frequency, traces = verify.read_trace(run.folder / "sweep.raw", ["v(mid)"])
    print(f"  divider: v(mid) {traces['v(mid)']} over {frequency}")
    assert traces["v(mid)"] == pytest.approx([0.0, 0.25, 0.5])

    # Missing file, missing trace, garbled and cut files
    refused(VerifyError, lambda: verify.read_trace(run.folder / "absent.raw", ["v(mid)"]), "missing")
    refused(VerifyError, lambda: verify.read_trace(run.folder / "sweep.raw", ["v(out)"]), "v(out)")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: not a raw file\n\x00\x01\x02" * 8)
    refused(VerifyError, lambda: verify.read_trace(garbled, ["v(mid)"]), "garbled.raw")
    data = (runs.corner.folder / "ac0.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2])
    refused(VerifyError, lambda: verify.read_trace(cut, ["v(out)", "v(inn)"]), "cut.raw")


def edited_sizing(folder, old, new):
    text = SIZING.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {SIZING}"
    path = folder / "core.toml"
    path.write_text(text.replace(old, new))
    return path


def test_sizing_file_refused(tmp_path):
    refused(SizingError, lambda: size.read_sizing(tmp_path / "absent.toml", model), "does not exist")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZING.read_text()[:400] + "\n[[device]\nname = M7\n")
    refused(SizingError, lambda: size.read_sizing(garbled, model), "cannot read")

    # M7 without a finger width, with a length as text, and M1A apart from M1B
    text = SIZING.read_text()
    start = text.index('name = "M7"\n')
    block = text[start:text.index("fingers = ", start)]
    length = re.search(r"^l = (\S+)$", block, re.M).group(0)
    path = edited_sizing(tmp_path, block, block.replace("finger_w = 5\n", ""))
    refused(SizingError, lambda: size.read_sizing(path, model), "M7", "finger_w")
    path = edited_sizing(tmp_path, block, block.replace(length, length.replace("l = ", 'l = "') + '"'))
    refused(SizingError, lambda: size.read_sizing(path, model), "M7", "l")
    old = 'name = "M1A"\ngroup = "pair"\nmodel = "sky130_fd_pr__nfet_01v8_lvt"\ndrain = "FA"\ngate = "INN"\n' \
          'source = "TAIL"\nbulk = "VSS"\nfinger_w = 5\nl = 1\nfingers = 48\n'
    path = edited_sizing(tmp_path, old, old.replace("fingers = 48", "fingers = 47"))
    refused(SizingError, lambda: size.read_sizing(path, model), "M1B", "pair")


# Misses and the pending list

def test_misses_at_the_band_edges():
    lines = {
        "ratio 1.249": Line("gbw_mhz", "tt", 1.0, 1.249, "MHz"),
        "ratio 1.251": Line("gbw_mhz", "ss_hot", 1.0, 1.251, "MHz"),
        "ratio 0.751": Line("gm1_us", "tt", 100.0, 75.1, "uS"),
        "ratio 0.749": Line("gm1_us", "ss_hot", 100.0, 74.9, "uS"),
        "past its row": Line("noise_nv", "ss_hot", 39.9, 40.2, "nV/rtHz", Row("noise_nv", maximum=31.8), 40.2),
        "inside its row": Line("noise_nv", "tt", 29.5, 29.6, "nV/rtHz", Row("noise_nv", maximum=31.8), 29.6),
        "no prediction": Line("slack_mv", "ff_hot", None, 76.6, "mV"),
        "no simulation": Line("slack_mv", "ff_cold", 61.3, None, "mV"),
    }
    missed = verify.misses(list(lines.values()))
    expected = {"ratio 1.251", "ratio 0.749", "past its row", "no prediction", "no simulation"}
    for name, line in lines.items():
        print(f"  {name:15} ratio {line.ratio}, within {line.within}, spec {line.meets_spec}: "
              f"{'miss' if line in missed else 'no miss'}")
        assert (line in missed) == (name in expected)


def test_decibel_rows_judged_in_decibels(setup):
    spec = setup.spec
    predictions = {CORNER: SimpleNamespace(failure=None, figures={"dc_gain_db": 90.0, "offset_mv": 0.7})}
    for decibels in (89.9, 90.1):
        simulated = {CORNER: {"dc_gain": 10 ** (decibels / 20)}}
        line = next(line for line in verify.compare(model, spec, predictions, simulated, 0.7)
                    if line.figure == "dc_gain")
        print(f"  DC gain {line.simulated:.6g} V/V: {line.spec_value:.3f} dB against {line.spec_row.limit}, "
              f"{'met' if line.meets_spec else 'miss'}, ratio {line.ratio:.4f}")
        assert line.spec_value == pytest.approx(decibels, abs=1e-9)
        assert line.meets_spec == (decibels > 90)


def pending_report(shifts, lines):
    """A report of fabricated lines and group terms at tt"""
    points = {"M1B": {"GM": 80e-6}, "M3B": {"GM": 40e-6}, "M6B": {"GM": 22.5e-6}}
    predictions = {CORNER: SimpleNamespace(failure=None, figures={"folding_share": 0.9}, points=points)}
    spec = SimpleNamespace(name="core", sizing_corner=CORNER)
    return Report(spec, model, None, predictions, {}, [], 0.0, shifts, lines, 0.0)


def test_against_pending(tmp_path):
    # Group terms of 1, 0.5 and 0.3125 by the fabricated points
    shifts = {"pair": 1.0, "top": 0.5 * 1.049, "mirror": 0.3125 * 0.951}
    noise = Line("noise_nv", "ss_hot", 39.9, 40.2, "nV/rtHz", Row("noise_nv", maximum=31.8), 40.2)
    gbw = Line("gbw_mhz", "tt", 1.59, 1.43, "MHz", Row("gbw_mhz", minimum=1), 1.43)
    pending = tmp_path / "pending"
    rows = ["# Open items", "padim:verify                         the class-AB test is not built yet",
            "# padim:verify:core:gbw_mhz:tt       a row put aside",
            "padim:verify:core:noise_nv:ss_hot    ngspice gives 40.2 nV/rtHz at ss_hot against 31.8"]
    pending.write_text("\n".join(rows) + "\n")

    # Matching rows
    report = pending_report(shifts, [noise, gbw])
    for group, device, predicted, simulated, ratio, within in report.group_lines():
        print(f"  {group:7} {device:4} predicted {predicted:.4f}, simulated {simulated:.4f}, ratio {ratio:.4f}, "
              f"{'within' if within else 'outside'} 5 %")
    problems = verify.against_pending(report, pending)
    print(f"  matching rows: {problems}")
    assert problems == []

    # A miss without a row, and a group term just past its band
    far = Line("gbw_mhz", "ss_cold", 1.85, 1.3, "MHz", Row("gbw_mhz", minimum=1), 1.3)
    report = pending_report(dict(shifts, top=0.5 * 1.051), [noise, gbw, far])
    problems = verify.against_pending(report, pending)
    print(f"  miss without a row: {problems}")
    assert len(problems) == 2
    assert "padim:verify:core:gbw_mhz:ss_cold misses but has no row" in problems[0]
    assert "padim:verify:core:term_top:tt misses but has no row" in problems[1]

    # A row without a miss
    report = pending_report(dict(shifts, mirror=0.3125 * 0.949), [gbw])
    pending.write_text("\n".join(rows + ["padim:verify:core:term_mirror:tt    mirror term 5 % low"]) + "\n")
    problems = verify.against_pending(report, pending)
    print(f"  row without a miss: {problems}")
    assert problems == [f"padim:verify:core:noise_nv:ss_hot stands in {pending} but nothing misses there"]

    refused(VerifyError, lambda: verify.against_pending(report, tmp_path / "absent"), "does not exist")


def test_topology_without_a_hook_refused():
    verify.check_hooks(model)
    print(f"  {model.__name__}: every hook of padim verify present")

    # Take one hook away from a copy of the core's module
    lacking = ModuleType("padim.topology.lacking")
    lacking.__dict__.update({name: value for name, value in vars(model).items()
                             if not name.startswith("__") and name != "hand_checks"})
    refused(VerifyError, lambda: verify.check_hooks(lacking), "padim.topology.lacking", "hand_checks")


# Reuse of finished runs

def test_run_reused_only_when_unchanged(tmp_path):
    folder = tmp_path / "divider"
    first = verify.run_one(Run("divider", folder, divider_deck(), ""), reuse=True)
    marker = folder / "marker"
    marker.write_text("left by the test\n")
    print(f"  first run: reused {first.reused}, {first.seconds:.3f} s, mid {first.figures['mid_v']}")
    assert not first.reused and first.figures["mid_v"] == [0.5]

    # Same deck: taken from done.json, the folder untouched
    again = verify.run_one(Run("divider", folder, divider_deck(), ""), reuse=True)
    print(f"  same deck: reused {again.reused}, {again.seconds:.3f} s, mid {again.figures['mid_v']}")
    assert again.reused and again.seconds == 0.0 and marker.is_file()
    assert again.figures == first.figures

    # Changed deck, changed include and no reuse all run again
    for name, run, mid in (("changed deck", Run("divider", folder, divider_deck("3k"), ""), 0.25),
                           ("changed include", Run("divider", folder, divider_deck("3k"), "* other\n"), 0.25),
                           ("reuse off", Run("divider", folder, divider_deck("3k"), "* other\n"), 0.25)):
        marker.write_text("left by the test\n")
        verify.run_one(run, reuse=name != "reuse off")
        print(f"  {name}: reused {run.reused}, {run.seconds:.3f} s, mid {run.figures['mid_v']}")
        assert not run.reused and not marker.exists()
        assert run.figures["mid_v"] == [mid]

    # A damaged record runs again
    (folder / "done.json").write_text("{ cut")
    run = verify.run_one(Run("divider", folder, divider_deck("3k"), "* other\n"), reuse=True)
    print(f"  damaged done.json: reused {run.reused}")
    assert not run.reused
