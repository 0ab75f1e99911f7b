"""Pelgrom fit and pair mismatch"""

import math
import re

import numpy as np
import pytest

from ngspice import ROOT, kit_parameter, models, run_deck
from padim import cli, kit, mismatch
from padim.mismatch import Curve, MismatchError, Size, SizeResult
from padim.table import open_table

COEFFICIENTS = ROOT / "sizing" / "pelgrom.toml"

# Synthetic nominal curve, EKV-like
THERMAL = 0.02585
SLOPE = 1.3
THRESHOLD = 0.45
SPECIFIC = 1e-6


def ekv_current(gate):
    return SPECIFIC * np.log1p(np.exp((np.asarray(gate) - THRESHOLD) / (2 * SLOPE * THERMAL))) ** 2


def synthetic_curve():
    gates = np.arange(0.0, mismatch.GATE_TOP + 1e-9, mismatch.GATE_STEP)
    return Curve(gates, ekv_current(gates))


# Exact solve on synthetic samples

# Devices as (dVT in V, dbeta/beta), the first one 20 mV off
SYNTHETIC_DEVICES = [(0.020, 0.010), (-0.020, -0.015), (0.008, 0.0), (0.0, 0.020), (-0.003, 0.004)]


def test_solve_sample_recovers_shift_and_gain():
    curve = synthetic_curve()
    gates = (curve.gate_at(mismatch.GM_ID_MODERATE), curve.gate_at(mismatch.GM_ID_STRONG))
    print(f"  gates at |VGS| {gates[0]:.4f} and {gates[1]:.4f} V")
    for shift, gain in SYNTHETIC_DEVICES:
        currents = tuple((1 + gain) * ekv_current(gate - shift) for gate in gates)
        solved_shift, solved_gain = mismatch.solve_sample(curve, gates, currents)
        print(f"  dVT {shift * 1e3:+.1f} mV, dbeta {gain * 100:+.1f} %: "
              f"solved {solved_shift * 1e3:+.6f} mV, {solved_gain * 100:+.6f} %")
        assert solved_shift == pytest.approx(shift, abs=1e-5)
        assert solved_gain == pytest.approx(gain, abs=1e-5)

    # Show that the linear form at one gate misses dbeta of the 20 mV device by far more
    shift, gain = SYNTHETIC_DEVICES[0]
    gm_id = float(curve.gm_id(gates[0]))
    relative = (1 + gain) * ekv_current(gates[0] - shift) / ekv_current(gates[0]) - 1
    linear_gain = relative + gm_id * shift
    print(f"  linear form at gm/ID {gm_id:.2f}: dbeta {linear_gain * 100:+.4f} %, "
          f"off by {(linear_gain - gain) * 100:+.4f} %")
    assert abs(linear_gain - gain) > 100 * 1e-5


def test_solve_pairs_takes_differences():
    curve = synthetic_curve()
    gates = (curve.gate_at(mismatch.GM_ID_MODERATE), curve.gate_at(mismatch.GM_ID_STRONG))
    devices = [(0.020, 0.010), (-0.005, -0.002), (0.001, 0.003), (0.012, -0.006)]
    first = [(1 + gain) * ekv_current(gates[0] - shift) for shift, gain in devices]
    second = [(1 + gain) * ekv_current(gates[1] - shift) for shift, gain in devices]

    dvt, dbeta = mismatch.solve_pairs(curve, gates, first, second)
    print(f"  pair dVT {np.round(dvt * 1e3, 6)} mV, dbeta {np.round(dbeta * 100, 6)} %")
    assert dvt == pytest.approx([0.025, -0.011], abs=1e-5)
    assert dbeta == pytest.approx([0.012, 0.009], abs=1e-5)


def test_curve_refuses_a_gate_outside_its_sweep():
    curve = synthetic_curve()
    with pytest.raises(MismatchError, match="outside the nominal sweep"):
        curve.current(mismatch.GATE_TOP + 0.1)


# Fit on synthetic samples

TRUE_A_VT = 7.72        # mV um
TRUE_A_BETA = 1.5       # % um
TRUE_RHO = 0.4
FIT_SEED = 4242


def synthetic_results(seed=FIT_SEED, pairs=mismatch.PAIRS):
    """Pair samples of every fit size drawn with known coefficients, smallest area first"""
    rng = np.random.default_rng(seed)
    results = []
    for size in (Size(*size) for size in mismatch.SIZES):
        sigma_vt = TRUE_A_VT * 1e-3 / math.sqrt(size.area)
        sigma_beta = TRUE_A_BETA * 1e-2 / math.sqrt(size.area)
        covariance = [[sigma_vt ** 2, TRUE_RHO * sigma_vt * sigma_beta],
                      [TRUE_RHO * sigma_vt * sigma_beta, sigma_beta ** 2]]
        draws = rng.multivariate_normal([0.0, 0.0], covariance, size=pairs)
        results.append(SizeResult(size, draws[:, 0], draws[:, 1], (0.55, 0.75)))
    return results


def fit_figures(fitted):
    return ([fitted.a_vt.value, fitted.a_vt.low, fitted.a_vt.high] + fitted.a_vt.residuals
            + [fitted.a_beta.value, fitted.a_beta.low, fitted.a_beta.high] + fitted.a_beta.residuals
            + [fitted.rho])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="this seed's five sigmas all lie below the true ones, so the fit lands 2 standard "
                          "errors low and outside its 95 % interval, as one draw in twenty must; the "
                          "interval's coverage over many draws is held by the next test")
def test_fit_recovers_known_coefficients():
    results = synthetic_results()
    for result in results:
        print(f"  {result.size.label:>12} {result.size.area:6g} um2: sigma dVT {result.sigma_vt * 1e3:.4f} mV, "
              f"sigma dbeta {result.sigma_beta * 100:.4f} %")

    fitted = mismatch.fit("nfet_01v8_lvt", 27, results)
    print(f"  A_VT {fitted.a_vt.value:.4f} mV um ({fitted.a_vt.low:.4f} to {fitted.a_vt.high:.4f}), "
          f"true {TRUE_A_VT}")
    print(f"  A_beta {fitted.a_beta.value:.4f} % um ({fitted.a_beta.low:.4f} to {fitted.a_beta.high:.4f}), "
          f"true {TRUE_A_BETA}")
    print(f"  rho {fitted.rho:+.4f}, true {TRUE_RHO:+.4f}")
    assert fitted.a_vt.low <= TRUE_A_VT <= fitted.a_vt.high
    assert fitted.a_beta.low <= TRUE_A_BETA <= fitted.a_beta.high

    # Keep the intervals narrow enough to mean something
    assert fitted.a_vt.high - fitted.a_vt.low < 0.2 * fitted.a_vt.value
    assert fitted.a_beta.high - fitted.a_beta.low < 0.2 * fitted.a_beta.value

    # 1000 pooled pairs give rho a standard error near 0.027
    assert fitted.rho == pytest.approx(TRUE_RHO, abs=0.1)


def test_interval_covers_ninety_five_percent():
    draws = 400
    covered = 0
    values = []
    for seed in range(draws):
        fitted = mismatch.fit("nfet_01v8_lvt", 27, synthetic_results(seed=1000 + seed))
        covered += fitted.a_vt.low <= TRUE_A_VT <= fitted.a_vt.high
        values.append(fitted.a_vt.value)
    bias = np.mean(values) / TRUE_A_VT - 1
    spread = np.std(values) / TRUE_A_VT
    print(f"  {draws} draws: the 95 % interval holds the true A_VT in {covered} ({covered / draws:.1%}); "
          f"mean A_VT {bias:+.2%} off, spread {spread:.2%}")

    # A binomial count of 400 at 95 % has a standard error of 11
    assert 0.90 * draws <= covered <= 0.99 * draws
    assert abs(bias) < 0.5 * spread


def test_fit_does_not_depend_on_order():
    results = synthetic_results()
    ascending = mismatch.fit("nfet_01v8_lvt", 27, results)
    descending = mismatch.fit("nfet_01v8_lvt", 27, results[::-1])
    swapped = [results[3], results[1], results[2], results[0], results[4]]
    exchanged = mismatch.fit("nfet_01v8_lvt", 27, swapped)
    for name, fitted in (("ascending", ascending), ("descending", descending), ("two swapped", exchanged)):
        print(f"  {name}: A_VT {fitted.a_vt.value:.6f} mV um, A_beta {fitted.a_beta.value:.6f} % um, "
              f"rho {fitted.rho:+.6f}, A_VT residuals {np.round(np.array(fitted.a_vt.residuals) * 100, 3)} %")
    assert fit_figures(descending) == pytest.approx(fit_figures(ascending), rel=1e-12)
    assert fit_figures(exchanged) == pytest.approx(fit_figures(ascending), rel=1e-12)

    # Move the samples of 0.5 um2 and 40 um2 onto each other's size, which must change the fit
    wrong = list(results)
    wrong[0] = SizeResult(results[0].size, results[3].dvt, results[3].dbeta, results[0].gates)
    wrong[3] = SizeResult(results[3].size, results[0].dvt, results[0].dbeta, results[3].gates)
    mixed = mismatch.fit("nfet_01v8_lvt", 27, wrong)
    print(f"  samples of 0.5 and 40 um2 exchanged: A_VT {mixed.a_vt.value:.4f} mV um")
    assert abs(mixed.a_vt.value - ascending.a_vt.value) > 0.05 * ascending.a_vt.value


def test_fit_refuses_a_missing_size():
    results = synthetic_results()
    with pytest.raises(MismatchError, match=r"no result for the sizes 5/1 x 8") as caught:
        mismatch.fit("nfet_01v8_lvt", 27, results[:3] + results[4:])
    print(f"  {caught.value}")


def test_fit_refuses_too_few_pairs():
    results = synthetic_results()
    short = results[2]
    results[2] = SizeResult(short.size, short.dvt[:150], short.dbeta[:150], short.gates)
    with pytest.raises(MismatchError, match=r"fewer than 200 pairs for 5/1 x 2 \(150\)") as caught:
        mismatch.fit("nfet_01v8_lvt", 27, results)
    print(f"  {caught.value}")


@pytest.mark.parametrize("case", ["size twice", "size not asked for"])
def test_fit_refuses_a_size_it_did_not_ask_for(case):
    results = synthetic_results()
    first = results[0]
    if case == "size twice":
        results.append(first)
    else:
        results.append(SizeResult(Size(5.0, 1.0, 4), first.dvt, first.dbeta, first.gates))
    with pytest.raises(MismatchError) as caught:
        fitted = mismatch.fit("nfet_01v8_lvt", 27, results)
        print(f"  {case}: fitted A_VT {fitted.a_vt.value:.4f} mV um over {len(fitted.a_vt.residuals)} sizes")
    print(f"  {caught.value}")


# Mismatch model against hand values

# a_vt 7.72 mV um and a_beta 1.5 % um over 10 um2 give 2.44128 mV and 0.474342 %
@pytest.mark.parametrize("rho,gm_id,current,gate", [
    (0.4, 25.0, 0.0592942, 2.37177e-3),
    (0.4, 6.0, 0.0134711, 2.24518e-3),
    (1.0, 25.0, 0.0562885, 2.25154e-3),
    (1.0, 6.0, 0.00990425, 1.65071e-3),
])
def test_model_against_hand_values(rho, gm_id, current, gate):
    relative = mismatch.current_sigma(7.72, 1.5, rho, gm_id, 10.0)
    volts = mismatch.vgs_sigma(7.72, 1.5, rho, gm_id, 10.0)
    print(f"  rho {rho:+.1f}, gm/ID {gm_id:g}: sigma(dID/ID) {relative * 100:.5f} %, hand {current * 100:.5f} %; "
          f"sigma(dVGS) {volts * 1e3:.5f} mV, hand {gate * 1e3:.5f} mV")
    assert relative == pytest.approx(current, rel=1e-5)
    assert volts == pytest.approx(gate, rel=1e-5)
    assert volts == pytest.approx(relative / gm_id, rel=1e-12)


def test_model_with_full_correlation_is_the_difference_of_the_terms():
    sigma_vt = 7.72e-3 / math.sqrt(10.0)
    sigma_beta = 1.5e-2 / math.sqrt(10.0)
    for gm_id in (25.0, 6.0):
        relative = mismatch.current_sigma(7.72, 1.5, 1.0, gm_id, 10.0)
        print(f"  gm/ID {gm_id:g}: {relative * 100:.5f} % against {gm_id * sigma_vt * 100:.5f} % "
              f"- {sigma_beta * 100:.5f} %")
        assert relative == pytest.approx(gm_id * sigma_vt - sigma_beta, rel=1e-9)


# Run output

GOOD_DECK = """good run output
vd d 0 dc 0.9
vs0 d d0 dc 0
r0 d0 0 1k
.control
set num_threads=1
op
write currents.raw
.endc
.end
"""


def garbled(path, seed=1717, count=4096):
    path.write_bytes(np.random.default_rng(seed).integers(0, 256, count, dtype=np.uint8).tobytes())
    return path


def test_read_currents_of_a_good_file(tmp_path):
    mismatch.run_deck(tmp_path / "good", "good", GOOD_DECK)
    axis, currents = mismatch.read_currents(tmp_path / "good" / "currents.raw", ["vs0"])
    print(f"  i(vs0) {currents[0, 0] * 1e3:.6f} mA, hand 0.9 mA")
    assert axis is None
    assert currents.shape == (1, 1)
    assert currents[0, 0] == pytest.approx(0.9e-3, rel=1e-9)


def test_read_currents_refuses_a_missing_trace(tmp_path):
    mismatch.run_deck(tmp_path / "good", "good", GOOD_DECK)
    with pytest.raises(MismatchError, match=r"has no trace i\(vs1\)") as caught:
        mismatch.read_currents(tmp_path / "good" / "currents.raw", ["vs0", "vs1"])
    print(f"  {caught.value}")


@pytest.mark.parametrize("case", ["missing", "garbled", "empty"])
def test_read_currents_refuses_a_bad_file(tmp_path, case):
    path = tmp_path / "samples.raw"
    if case == "garbled":
        garbled(path)
    elif case == "empty":
        path.write_bytes(b"")
    with pytest.raises(MismatchError, match=re.escape(str(path))) as caught:
        mismatch.read_currents(path, ["vd0", "vd1"])
    print(f"  {case}: {caught.value}")


LACKING_KEY = """[[fit]]
device = "nfet_01v8_lvt"
temp = 27
a_vt = 7.7
a_vt_ci95 = [7.3, 8.1]
a_beta_ci95 = [0.1, 0.3]
rho = 0.1
"""


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "lacking a_beta"])
def test_read_coefficients_refuses_a_bad_file(tmp_path, case):
    path = tmp_path / "pelgrom.toml"
    if case == "garbled":
        garbled(path)
    elif case == "empty":
        path.write_text("")
    elif case == "lacking a_beta":
        path.write_text(LACKING_KEY)
    with pytest.raises(MismatchError, match=re.escape(str(path))) as caught:
        mismatch.read_coefficients(path)
    print(f"  {case}: {caught.value}")
    if case == "lacking a_beta":
        assert "a_beta" in str(caught.value)


@pytest.mark.parametrize("text", ["fit = 3\n", LACKING_KEY.replace("a_vt = 7.7", 'a_vt = "7.7 mV um"')
                                  + "a_beta = 0.2\n"], ids=["fit not a table", "a_vt a string"])
def test_read_coefficients_refuses_wrong_types(tmp_path, text):
    path = tmp_path / "pelgrom.toml"
    path.write_text(text)
    try:
        mismatch.coefficients(path, "nfet_01v8_lvt", 27)
    except MismatchError as error:
        print(f"  {error}")
        return
    except Exception as error:
        raise AssertionError(f"{type(error).__name__} in place of MismatchError: {error}") from None
    raise AssertionError(f"{path} was read without complaint")


def test_unknown_kit_is_refused(tmp_path, capsys):
    with pytest.raises(kit.KitError, match="'nokit' is not on this machine"):
        kit.kit_path("nokit")

    code = cli.main(["pelgrom", "--kit", "nokit", "--out", str(tmp_path / "pelgrom.toml"),
                     "--work", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(f"  padim pelgrom --kit nokit: exit {code}, {message.strip()}")
    assert code != 0
    assert "nokit" in message
    assert not (tmp_path / "pelgrom.toml").exists()


# Committed coefficients against the model cards

def test_committed_a_vt_against_model_cards():
    fits = mismatch.read_coefficients(COEFFICIENTS)
    expected = {(name, temp) for name in kit.DEVICES for temp in mismatch.TEMPERATURES}
    assert set(fits) == expected
    for (name, temp), entry in sorted(fits.items()):
        dev = kit.device(name)
        card = mismatch.model_card_a_vt(dev)
        hand = math.sqrt(2) * kit_parameter(f"sw_mm_vth0_{dev.model}") * 1e3
        print(f"  {name} {temp:4d} C: fitted A_VT {entry['a_vt']:.3f} mV um "
              f"(95 % {entry['a_vt_ci95'][0]:.3f} to {entry['a_vt_ci95'][1]:.3f}), card {card:.3f} mV um, "
              f"ratio {entry['a_vt'] / card:.3f}")
        assert card == pytest.approx(hand, rel=1e-9)
        assert entry["a_vt"] == pytest.approx(card, rel=0.10)


# mult against m

MULT_PAIRS = 100
MULT_SEED = 606


def mult_deck(mult):
    """Pairs of 5/1 x 8 fingers, written with a given mult, each device's VT read at one bias"""
    dev = kit.device("nfet_01v8_lvt")
    lines = [f"{MULT_PAIRS} pairs of {dev.name} 5/1 m=8 mult={mult}",
             models("tt_mm"),
             ".temp 27",
             f".option seed={MULT_SEED}",
             "vg g 0 dc 0.6",
             "vd d 0 dc 0.6"]
    lines += [f"xm{index} d g 0 0 {dev.model} w=5 l=1 nf=1 mult={mult} m=8" for index in range(2 * MULT_PAIRS)]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(2 * MULT_PAIRS):
        lines += [f"let vth{index} = @m.xm{index}.m{dev.model}[vth]", f'echo "vth{index} = $&vth{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values[0::2] - values[1::2], ddof=1))


def test_mult_scales_the_mismatch():
    sigmas = {}
    for mult in (8, 1):
        print(f"  {MULT_PAIRS} pairs with mult={mult} m=8, seed {MULT_SEED}")
        figures = run_deck(mult_deck(mult), f"mult{mult}")
        thresholds = [figures[f"vth{index}"][0] for index in range(2 * MULT_PAIRS)]
        sigmas[mult] = pair_sigma(thresholds)
        print(f"  mult={mult}: sigma(dVT) {sigmas[mult] * 1e3:.4f} mV")

    # The two decks share their seed, so they draw the same numbers and differ only by mult
    ratio = sigmas[1] / sigmas[8]
    hand = math.sqrt(2) * kit_parameter("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt") / math.sqrt(5 * 8)
    print(f"  mult=8 against the card's {hand * 1e3:.4f} mV; ratio {ratio:.4f}, sqrt(8) = {math.sqrt(8):.4f}")
    assert ratio == pytest.approx(math.sqrt(8), rel=0.20)


# Forced-current pairs against the fitted model

DIODE_PAIRS = 300
DIODE_W = 5.0
DIODE_L = 1.0
DENSITIES = {"weak": 0.02e-6, "strong": 5e-6}      # A per um
DIODE_SEEDS = {("nfet_01v8_lvt", "weak"): 701, ("nfet_01v8_lvt", "strong"): 702,
               ("pfet_01v8_lvt", "weak"): 703, ("pfet_01v8_lvt", "strong"): 704}


def diode_deck(dev, density, seed):
    """Diode-connected pairs at a forced current, one device a node, source and body at 0"""
    current = density * DIODE_W
    lines = [f"{DIODE_PAIRS} diode pairs of {dev.name} {DIODE_W:g}/{DIODE_L:g} at {density * 1e6:g} uA/um",
             models("tt_mm"),
             ".temp 27",
             f".option seed={seed}"]
    for index in range(2 * DIODE_PAIRS):
        # An nfet takes the current into its drain, a pfet gives it out of its drain
        source = f"i{index} 0 g{index}" if dev.polarity > 0 else f"i{index} g{index} 0"
        lines += [f"{source} dc {current:g}",
                  f"xm{index} g{index} g{index} 0 0 {dev.model} w={DIODE_W:g} l={DIODE_L:g} nf=1 mult=1 m=1"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(2 * DIODE_PAIRS):
        lines += [f"let vgs{index} = v(g{index})", f'echo "vgs{index} = $&vgs{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_gate(table, density, polarity, steps=20):
    """The table's VGS of a diode, with VDS equal to VGS, and the step count it took"""
    gate = table.lookup_vgs(L=DIODE_L, VDS=polarity * 0.6, ID_W=density)
    for step in range(1, steps + 1):
        settled = table.lookup_vgs(L=DIODE_L, VDS=gate, ID_W=density)
        change, gate = abs(settled - gate), settled
        if change < 1e-6:
            return gate, step
    pytest.fail(f"diode VGS of {table.device} at {density * 1e6:g} uA/um did not settle in {steps} steps")


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("inversion", ["weak", "strong"])
def test_forced_current_pairs_against_fit(table_folder, name, inversion):
    dev = kit.device(name)
    density = DENSITIES[inversion]
    area = DIODE_W * DIODE_L

    # Predict from the committed fit at the diode's own gm/ID
    a_vt, a_beta, rho = mismatch.coefficients(COEFFICIENTS, name, 27)
    table = open_table(table_folder, name, "tt27", DIODE_W)
    gate, steps = diode_gate(table, density, dev.polarity)
    gm_id = table.lookup("GM_ID", L=DIODE_L, VGS=gate, VDS=gate, VSB=0.0)
    predicted = mismatch.vgs_sigma(a_vt, a_beta, rho, gm_id, area)
    card_only = mismatch.model_card_a_vt(dev) * 1e-3 / math.sqrt(area)
    print(f"  {name} at {density * 1e6:g} uA/um: table VGS {gate:+.4f} V after {steps} steps, gm/ID {gm_id:.2f}; "
          f"fit A_VT {a_vt:.3f} mV um, A_beta {a_beta:.3f} % um, rho {rho:+.3f}")

    # Simulate the pairs
    seed = DIODE_SEEDS[(name, inversion)]
    print(f"  {DIODE_PAIRS} pairs, seed {seed}")
    figures = run_deck(diode_deck(dev, density, seed), f"diodes_{name}_{inversion}")
    gates = np.array([figures[f"vgs{index}"][0] for index in range(2 * DIODE_PAIRS)])
    sigma = pair_sigma(gates)
    print(f"  mean VGS {gates.mean():+.4f} V against the table's {gate:+.4f} V")
    print(f"  sigma(dVGS) {sigma * 1e3:.4f} mV; fit {predicted * 1e3:.4f} mV ({(sigma / predicted - 1) * 100:+.1f} %), "
          f"card alone {card_only * 1e3:.4f} mV ({(sigma / card_only - 1) * 100:+.1f} %)")
    assert gates.mean() == pytest.approx(gate, abs=0.01)
    assert sigma == pytest.approx(predicted, rel=0.10)
