#!/usr/bin/env python3
# Gain of the amplifier on a 2 mV sine

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from spicelib import RawRead  # noqa: E402

from padim import kit  # noqa: E402

CELLS = ("input_pair", "input_chopper", "core_opamp", "rrl", "output_chopper", "core", "feedback_array", "chopper_ia")
WORK = ROOT / "build" / "gain_demo"
FIGURE = ROOT / "doc" / "gain_demo.png"
AMPLITUDE = 2e-3
FREQUENCY = 1e3
START = 200e-6
PERIODS = 3

BENCH = """
.param vdd=1.2 cload=3p
.include {root}/benches/chop_clock.inc
vsup vdd 0 {{vdd}}
ibias vdd ibias 1u
vrrl rrl_en 0 pwl(0 0 1u 0 1.001u {{vdd}})
vdiff diff 0 sin(0 {amplitude} {frequency} {start})
ep bridge_p 0 value={{vdd / 2 + v(diff) / 2}}
en bridge_n 0 value={{vdd / 2 - v(diff) / 2}}
rp bridge_p inp 175
rn bridge_n inn 175
xdut inp inn outp outn ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia
cloadp outp 0 {{cload}}
cloadn outn 0 {{cload}}

.control
set num_threads=1
tran 10n {stop} 0 50n
write gain_demo.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


def deck():
    """The amplifier at tt with the chop clock, the bridge of ia_tran and a differential sine"""
    lines = ["Amplifier gain on a 2 mV differential sine", *kit.corner_section("tt"), ".temp 27"]
    lines += [f".include {ROOT / 'netlist' / cell}.spice" for cell in CELLS]
    stop = START + PERIODS / FREQUENCY
    return "\n".join(lines) + BENCH.format(root=ROOT, amplitude=AMPLITUDE, frequency=FREQUENCY, start=START,
                                           stop=f"{stop * 1e6:g}u")


def weights(t):
    """Trapezoidal weight of each time point, because ngspice crowds its points at the clock edges"""
    step = np.diff(t)
    return np.concatenate([[step[0]], step[:-1] + step[1:], [step[-1]]]) / 2


def fit(t, v):
    """Amplitude and phase of the sine at FREQUENCY in v, and its offset, by least squares over time"""
    phase = 2 * np.pi * FREQUENCY * (t - START)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t)])
    root = np.sqrt(weights(t))
    (a, b, c), *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return np.hypot(a, b), np.degrees(np.arctan2(b, a)), c


def main():
    parser = argparse.ArgumentParser(description="Gain of the amplifier on a 2 mV sine")
    parser.add_argument("--core", default="4", help="run ngspice on this core")
    arguments = parser.parse_args()

    # Run the deck in its own folder
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "gain_demo.sp").write_text(deck())
    print(f"ngspice in {WORK}", flush=True)
    begin = time.perf_counter()
    with open(WORK / "gain_demo.log", "w") as log:
        subprocess.run(["taskset", "-c", arguments.core, "ngspice", "-b", "gain_demo.sp"], cwd=WORK, check=True,
                       stdout=log, stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(WORK)))
    print(f"ngspice took {time.perf_counter() - begin:.1f} s", flush=True)

    # Fit the last two whole periods of the sine
    raw = RawRead(str(WORK / "gain_demo.raw"))
    t = raw.get_trace("time").get_wave()
    wave = {name: raw.get_trace(f"V({name})").get_wave() for name in ("inp", "inn", "outp", "outn")}
    vin = wave["inp"] - wave["inn"]
    vout = wave["outp"] - wave["outn"]
    window = t >= START + (PERIODS - 2) / FREQUENCY
    in_amplitude, in_phase, _ = fit(t[window], vin[window])
    out_amplitude, out_phase, out_offset = fit(t[window], vout[window])
    gain = out_amplitude / in_amplitude
    phase = out_phase - in_phase

    # Take the peak to peak against the source, because CH1 puts short kicks on INP and INN
    peak = (vout[window].max() - vout[window].min()) / (2 * AMPLITUDE)
    common = (wave["outp"][window] + wave["outn"][window]) / 2
    print(f"input {in_amplitude * 1e3:.4f} mV, output {out_amplitude:.4f} V, gain {gain:.2f} from the fit, "
          f"{peak:.2f} from peak to peak, phase {phase:+.2f} degrees, output offset {out_offset * 1e3:+.3f} mV")
    print(f"OUTP {wave['outp'][window].min():.4f} to {wave['outp'][window].max():.4f} V, "
          f"OUTN {wave['outn'][window].min():.4f} to {wave['outn'][window].max():.4f} V, "
          f"output common mode {np.sum(common * weights(t[window])) / np.ptp(t[window]):.5f} V on average "
          f"and {common.min():.5f} V at least")

    # Plot the input and the outputs
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 5), dpi=100, sharex=True,
                                         gridspec_kw=dict(height_ratios=(1, 2)))
    ms = t * 1e3
    top.plot(ms, vin * 1e3, color="tab:gray")
    top.set_ylabel("INP - INN (mV)")
    bottom.plot(ms, wave["outp"], label="OUTP", color="tab:blue")
    bottom.plot(ms, wave["outn"], label="OUTN", color="tab:orange")
    bottom.plot(ms, vout, label="OUTP - OUTN", color="black")
    bottom.set_ylabel("Output (V)")
    bottom.set_xlabel("Time (ms)")
    bottom.set_ylim(-0.75, 1.0)
    bottom.legend(loc="lower center", ncol=3, fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.set_title(f"chopper_ia schematic at tt, 50 kHz chop, 2 mV sine at 1 kHz: "
                  f"gain {gain:.1f}, phase {phase:+.1f} degrees", fontsize=10)
    figure.tight_layout()
    figure.savefig(FIGURE)
    print(f"wrote {FIGURE}")


if __name__ == "__main__":
    sys.exit(main())
