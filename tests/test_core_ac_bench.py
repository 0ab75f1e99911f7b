"""Core loop-gain bench against a replica core"""

import functools

import pytest

from ngspice import CORE_CELLS as CELLS
from ngspice import ROOT, SpiceError, bench_deck, run_deck

BENCH = ROOT / "benches" / "core_ac.sp"
FIGURES = ("supply_ua", "dc_gain_db", "pm_deg", "gm_db", "unity_mhz")

# Probe of the bench
VOLTAGE_PROBE = "vprobe inn out dc 0 ac 1"
CURRENT_PROBE = "iprobe 0 inn dc 0 ac 0"

# Replica method: the loop opened for AC at INN, and a replica core whose INN loads OUT in place of
# the opened input, on a supply of its own
REPLICA_PROBE = """lfeed out inn 1g
cfeed inn drive 1
vdrive drive 0 dc 0 ac 1
vsup2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 1u
xreplica inp out out2 ibias2 ph1 ph2 pm1 pm2 rrl_en vdd2 0 core
rload2 out2 half {rload}"""
REPLICA_CONTROL = """.control
set num_threads=1
op
let supply_ua = -i(vsup) * 1e6
echo "supply_ua = $&supply_ua"
ac dec 40 0.01 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=0.01
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac phase_hz when loop_deg=-180 fall=1
meas ac phase_db find loop_db at=phase_hz
let pm_deg = 180 + unity_deg
let gm_db = -phase_db
let unity_mhz = unity_hz / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "unity_mhz = $&unity_mhz"
.endc"""


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def bench_run(replace=(), name="core_ac"):
    deck = bench_deck(BENCH, CELLS)
    for old, new in replace:
        deck = replaced(deck, old, new)
    return run_deck(deck, name)


@functools.lru_cache(maxsize=None)
def plain_run():
    """The bench as it stands at tt, run once for every test of this file that reads it"""
    return bench_run()


# Loop figures against the replica method

def test_bench_prints_every_figure():
    figures = plain_run()
    for name in FIGURES:
        print(f"  {name} = {figures.get(name)}")
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"the bench printed no {', '.join(missing)}"


def test_figures_agree_with_replica_core():
    figures = plain_run()

    # Swap the probe and the control block for the replica method's, on the same options
    deck = bench_deck(BENCH, CELLS)
    deck = replaced(deck, f"{VOLTAGE_PROBE}\n{CURRENT_PROBE}", REPLICA_PROBE)
    deck = replaced(deck, deck[deck.index(".control"):deck.index(".endc") + len(".endc")], REPLICA_CONTROL)
    replica = run_deck(deck, "core_ac_replica")

    new = {name: figures[name][-1] for name in FIGURES}
    old = {name: replica[name][-1] for name in FIGURES}
    for name in FIGURES:
        print(f"  {name}: {new[name]:.4f} with the probe, {old[name]:.4f} with the replica")
    assert new["supply_ua"] == pytest.approx(old["supply_ua"], rel=1e-3)
    assert new["dc_gain_db"] == pytest.approx(old["dc_gain_db"], abs=0.7)
    assert new["pm_deg"] == pytest.approx(old["pm_deg"], abs=0.5)
    assert new["gm_db"] == pytest.approx(old["gm_db"], abs=0.3)
    assert new["unity_mhz"] == pytest.approx(old["unity_mhz"], rel=0.02)


# Probe reversed in sense

@pytest.mark.parametrize("old, new", [(CURRENT_PROBE, "iprobe inn 0 dc 0 ac 0"),
                                      (VOLTAGE_PROBE, "vprobe out inn dc 0 ac 1")])
def test_reversed_probe_voids_the_margins(old, new):
    """A reversed injection turns the loop gain of about 1e5 into -0.5, which never crosses 0 dB"""
    with pytest.raises(SpiceError) as caught:
        bench_run([(old, new)], "core_ac_reversed")
    message = str(caught.value)
    print(f"  {new}: {message}")
    assert "unity_hz" in message


# Loop without a DC path

def test_open_loop_voids_the_run():
    """A capacitor in series with the probe leaves INN floating at DC, and the guard stops the run"""
    broken = "vprobe inn middle dc 0 ac 1\ncbreak middle out 1"
    with pytest.raises(SpiceError) as caught:
        bench_run([(VOLTAGE_PROBE, broken)], "core_ac_open")
    message = str(caught.value)
    print(f"  {message}")
    assert "OUT and INN differ" in message
