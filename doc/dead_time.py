#!/usr/bin/env python3
# Dead time and chop frequency of the amplifier

import argparse
import json
import os
import queue
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "dead_time"
SIGNOFF = ["signoff", "sim", "signoff/chopper_ia.toml", "ia_tran", "--schematic", "--samples", "0", "-j", "1"]

FREQUENCIES = ("50k", "100k")
DEAD_TIMES = ("20n", "5n", "0")
OVERLAP = "10n"
SEEDS = (0, 26, 12, 3)
CLOCK_LINE = ".param fchop=50k tdead=20n toverlap=10n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
MEASURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)\s+(?:from|at)=")
ROWS = re.compile(r"^No\. of Data Rows : (\d+)")

# Zero-input run and charge windows
ZERO_END = 400e-6
AVERAGE = 40e-6
TERMINALS = ("inp", "inn", "gp", "gn", "a", "b", "mg", "sg")
SETTLE = 200e-9
BEFORE = 1e-6
LEAD = 5e-9

# Every probe is a 0 V source. Its current flows from the circuit into the chopper at INP, INN, A
# and B, and from the chopper into the node at GP, GN, MG and SG.
PROBES = {
    "xch1 INP INN GP GN PH1 PH1B PH2 PH2B VDD VSS input_chopper":
        """vqinp INP INP_S 0
vqinn INN INN_S 0
xch1 INP_S INN_S GP_S GN_S PH1 PH1B PH2 PH2B VDD VSS input_chopper
vqgp GP_S GP 0
vqgn GN_S GN 0""",
    "xch2 A B MG SG PM1 PM2 PH1 PH2 PH1B PH2B VDD VSS output_chopper":
        """vqa A A_S 0
vqb B B_S 0
vqmg MG_S MG 0
vqsg SG_S SG 0
xch2 A_S B_S MG_S SG_S PM1 PM2 PH1 PH2 PH1B PH2B VDD VSS output_chopper""",
}

# Extra figures of the ia_tran deck, printed beside its own
TRAN_EXTRA = """let ocm = (v(outp) + v(outn)) / 2
meas tran zero_ocm avg ocm from=160u to=200u
meas tran zero_early avg vout from=120u to=160u
let cm_residue_uv = (zero_ocm - zero_cm) * 1e6
let offset_early_uv = zero_early / gain * 1e6
echo "cm_residue_uv = $&cm_residue_uv"
echo "offset_early_uv = $&offset_early_uv"
"""


def number(text):
    """A SPICE value such as 20n or 50k as a number"""
    scale = {"": 1, "n": 1e-9, "u": 1e-6, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([nuk]?)", text)
    return float(match.group(1)) * scale[match.group(2)]


def changes(fchop):
    """The last change into phase 1 before the end of the zero-input run, and the one after it"""
    period = 1 / number(fchop)
    k = 0
    while (0.25 + (k + 2) / 2) * period + period / 2 + SETTLE < ZERO_END:
        k += 2
    return [(0.25 + k / 2) * period, (0.25 + (k + 1) / 2) * period]


def edge_source(fchop, tdead):
    """A source that drives nothing, with pwl corners every 0.25 ns through both measured changes"""
    span = max(number(tdead), number(OVERLAP)) + 2e-9
    points = ["0 0"]
    for start in changes(fchop):
        for k in range(int(round(span / 0.25e-9)) + 1):
            points.append(f"{(start + k * 0.25e-9) * 1e9:.2f}n {k % 2}")
    return "vedges edges 0 pwl(" + " ".join(points) + ")\n"


def zero_control(limit):
    """Control block of the zero-input run, with the probe currents and the phases written out"""
    vectors = [f"i(v.xdut.xa{core}.vq{terminal})" for core in (1, 2) for terminal in TERMINALS]
    vectors += ["v(ph1)", "v(ph2)", "v(xdut.xa1.ph1b)", "v(xdut.xa1.ph2b)"]
    window = f"from={(ZERO_END - AVERAGE) * 1e6:g}u to={ZERO_END * 1e6:g}u"
    lines = [".control", "set num_threads=1", f"tran 10n {ZERO_END * 1e6:g}u 0 {limit}",
             "let vout = v(outp) - v(outn)", "let vcommon = (v(inp) + v(inn)) / 2",
             "let ocm = (v(outp) + v(outn)) / 2",
             f"meas tran zero_v avg vout {window}", f"meas tran zero_max max vout {window}",
             f"meas tran zero_min min vout {window}", f"meas tran zero_cm avg vcommon {window}",
             f"meas tran zero_ocm avg ocm {window}",
             "let cm_residue_uv = (zero_ocm - zero_cm) * 1e6",
             "let ripple_mv = max(abs(zero_max - zero_v), abs(zero_min - zero_v)) * 1e3",
             'echo "zero_v = $&zero_v"', 'echo "cm_residue_uv = $&cm_residue_uv"',
             'echo "ripple_mv = $&ripple_mv"', "write probes.raw " + " ".join(vectors), ".endc"]
    return "\n".join(lines) + "\n"


def crossing(t, v, after, rising, level):
    """First time after a given time at which v crosses a level in one direction"""
    above = v > level
    for k in np.nonzero(t > after)[0]:
        if above[k] == rising and above[k - 1] != rising:
            return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    return np.nan


def charges(folder, fchop):
    """Charge through each probe at both changes beyond the steady current before it (fC), and inverter delays

    ngspice's meas integ disagreed with a trapezoid sum over its own time points at these windows, so
    the charges are summed here from the written currents.
    """
    raw = RawRead(str(folder / "probes.raw"))
    t = raw.get_trace("time").get_wave()
    figures = {}
    for change, start in enumerate(changes(fchop), 1):
        before = (t >= start - BEFORE) & (t <= start - LEAD)
        window = (t >= start - LEAD) & (t <= start + SETTLE)
        for core in (1, 2):
            for terminal in TERMINALS:
                current = raw.get_trace(f"i(v.xdut.xa{core}.vq{terminal})").get_wave()

                # Subtract the steady current, which is the Miller current at CH2
                steady = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
                total = np.trapezoid(current[window] - steady, t[window])
                figures[f"q{core}_{terminal}_{change}"] = total * 1e15
                figures[f"i{core}_{terminal}_{change}"] = steady * 1e9

    # Delay of each complement behind its phase at the 50 % points, at the change into phase 2
    half = 0.6
    start = changes(fchop)[1]
    for phase in ("ph1", "ph2"):
        v = raw.get_trace(f"v({phase})").get_wave()
        complement = raw.get_trace(f"v(xdut.xa1.{phase}b)").get_wave()
        falls = phase == "ph1"
        edge = crossing(t, v, start - LEAD, not falls, half)
        figures[f"{phase}b_delay_ns"] = (crossing(t, complement, start - LEAD, falls, half) - edge) * 1e9
    return figures


def static(text, phase):
    """The amplifier with zero input and the phases held at DC in one phase, at its operating point"""
    outputs = "[chop_ph1 chop_ph2 chop_pm1 chop_pm2] [ph1 ph2 pm1 pm2]"
    assert text.count(outputs) == 1
    text = text.replace(outputs, "[chop_ph1 chop_ph2 chop_pm1 chop_pm2] [held_ph1 held_ph2 held_pm1 held_pm2]")
    text, count = re.subn(r"^vdiff .*$", "vdiff diff 0 0", text, flags=re.M)
    assert count == 1
    text, count = re.subn(r"^vcm .*$", "vcm cm 0 {vdd/2}", text, flags=re.M)
    assert count == 1
    high, low = ("{vdd}", "0") if phase == "phase1" else ("0", "{vdd}")
    held = f"vph1 ph1 0 {high}\nvph2 ph2 0 {low}\nvpm1 pm1 0 {high}\nvpm2 pm2 0 {low}\n"
    control = ('.control\nset num_threads=1\nop\nlet static_v = v(outp) - v(outn)\n'
               'echo "static_v = $&static_v"\n.endc\n')
    return re.sub(r"\.control.*?\.endc\n", lambda match: held + control, text, flags=re.S)


def deck(case):
    """The signoff deck of ia_tran, changed for one case"""
    template = WORK / f"signoff_{case['corner']}" / "spec" / "ia_tran" / f"{case['corner']}_cload_3p"
    text = (template / "run.sp").read_text()
    if case["seed"]:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = text.replace(".option seed=1 ", f".option seed={case['seed']} ")
    clock = f".param fchop={case['fchop']} tdead={case['tdead']} toverlap={OVERLAP}"
    assert text.count(CLOCK_LINE) == 1
    text = text.replace(CLOCK_LINE, CLOCK_LINE + "\n" + clock)
    text, count = re.subn(r"^\.param cload=3p", f".param cload={case['cload']}", text, flags=re.M)
    assert count == 3
    if case["kind"] == "static":
        return static(text, case["variant"])
    if case["kind"] == "tran":
        text, count = re.subn(r"^tran 10n (\S+) 0 50n$", rf"tran 10n \1 0 {case['variant']}", text, flags=re.M)
        assert count == 1
        text = text.replace('echo "gain = $&gain"', TRAN_EXTRA + 'echo "gain = $&gain"')
        return text

    # Zero input throughout, with the probes in both cores
    text, count = re.subn(r"^vdiff .*$", "vdiff diff 0 0", text, flags=re.M)
    assert count == 1
    text, count = re.subn(r"^vcm .*$", "vcm cm 0 {vdd/2}", text, flags=re.M)
    assert count == 1
    edges = edge_source(case["fchop"], case["tdead"]) if case["variant"] == "edges" else ""
    limit = "50n" if case["variant"] == "edges" else case["variant"]
    text = re.sub(r"\.control.*?\.endc\n", lambda match: edges + zero_control(limit), text, flags=re.S)
    return text.replace(".include cells.spice", ".include cells_probed.spice")


def name(case):
    seed = f"sample{case['seed']}" if case["seed"] else "nominal"
    load = "" if case["cload"] == "3p" else f"_cload{case['cload']}"
    return f"{case['kind']}_{case['corner']}_{case['fchop']}_{case['tdead']}_{seed}_{case['variant']}{load}"


def run(case, cores, reuse):
    """One ngspice run in its own folder, pinned to one core, with signoff's start-up file"""
    folder = WORK / "runs" / name(case)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(case)
    timing = folder / "timing.json"

    # Run again unless the deck is unchanged and reuse is asked for
    if reuse and timing.exists() and (folder / "run.sp").read_text() == text:
        print(f"{name(case)}: kept", flush=True)
    else:
        (folder / "run.sp").write_text(text)
        signoff = WORK / f"signoff_{case['corner']}"
        (folder / ".spiceinit").write_text((signoff / "spice" / ".spiceinit").read_text())
        cells = (signoff / "spec" / "ia_tran" / f"{case['corner']}_cload_3p" / "cells.spice").read_text()
        probed = cells
        for line, replacement in PROBES.items():
            assert cells.count(line) == 1, line
            probed = probed.replace(line, replacement)
        (folder / "cells.spice").write_text(cells)
        (folder / "cells_probed.spice").write_text(probed)
        core = cores.get()
        try:
            start = time.perf_counter()
            with open(folder / "run.log", "w") as log:
                process = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "run.sp"], cwd=folder,
                                           stdout=log, stderr=subprocess.STDOUT,
                                           env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
                _, status, usage = os.wait4(process.pid, 0)
            wall = time.perf_counter() - start
        finally:
            cores.put(core)
        if status:
            raise SystemExit(f"{folder}: ngspice exit status {status}")
        timing.write_text(json.dumps({"wall_s": wall, "cpu_s": usage.ru_utime + usage.ru_stime, "core": core}))
        print(f"{name(case)}: {wall:.1f} s on core {core}", flush=True)
    return figures(case, folder)


def figures(case, folder):
    """Printed figures, measures and time points of one run, with the charges of a zero-input run"""
    found = json.loads((folder / "timing.json").read_text())
    for line in (folder / "run.log").read_text().splitlines():
        for pattern in (FIGURE, MEASURE):
            match = pattern.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        match = ROWS.match(line)
        if match:
            found["points"] = int(match.group(1))
    needed = {"tran": "offset_uv", "zero": "zero_v", "static": "static_v"}[case["kind"]]
    if needed not in found:
        raise SystemExit(f"{folder}: no {needed} in run.log")
    if case["kind"] == "zero":
        found.update(charges(folder, case["fchop"]))
    return found


def cases():
    every = []
    base = dict(corner="tt", cload="3p")
    for fchop in FREQUENCIES:
        for tdead in DEAD_TIMES:
            for seed in SEEDS:
                every.append(dict(base, kind="tran", fchop=fchop, tdead=tdead, seed=seed, variant="50n"))
                every.append(dict(base, kind="zero", fchop=fchop, tdead=tdead, seed=seed, variant="edges"))

    # Step limit against the signoff deck's 50 ns
    for seed in (26, 12):
        every.append(dict(base, kind="tran", fchop="50k", tdead="20n", seed=seed, variant="5n"))
    for seed in (0, 26):
        for limit in ("50n", "5n"):
            every.append(dict(base, kind="zero", fchop="50k", tdead="20n", seed=seed, variant=limit))

    # Inverter delay at the slow cold corner
    every.append(dict(base, kind="zero", corner="ss_cold", fchop="50k", tdead="20n", seed=0, variant="edges"))

    # Offset with the phases held, and with other loads
    for seed in SEEDS[1:]:
        for phase in ("phase1", "phase2"):
            every.append(dict(base, kind="static", fchop="50k", tdead="20n", seed=seed, variant=phase))
    for cload in ("0.5p", "10p"):
        every.append(dict(base, kind="zero", fchop="50k", tdead="20n", seed=26, variant="edges", cload=cload))
    return every


def mean(values):
    return sum(values) / len(values)


def tables(records):
    """The study's tables in markdown"""
    found = {(r["kind"], r["corner"], r["fchop"], r["tdead"], r["seed"], r["variant"], r["cload"]): r
             for r in records}
    get = lambda kind, fchop, tdead, seed, variant, corner="tt", cload="3p": found.get(
        (kind, corner, fchop, tdead, seed, variant, cload))
    settled = lambda fchop, tdead, seed, cload="3p": (get("zero", fchop, tdead, seed, "edges", cload=cload)["zero_v"]
                                                      / get("tran", fchop, tdead, seed, "50n")["gain"] * 1e6)
    label = lambda seed: str(seed) if seed else "nominal"
    hertz = lambda fchop: f"{fchop[:-1]} kHz"
    dead = lambda tdead: "0 ns" if tdead == "0" else f"{tdead[:-1]} ns"

    lines = ["| fchop | Dead time | Sample | Gain | Offset, ia_tran (uV) | Offset, settled (uV) | Ripple (mV) | "
             "Common-mode residue (uV) | Time points | Run (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for fchop in FREQUENCIES:
        for tdead in DEAD_TIMES:
            for seed in SEEDS:
                tran = get("tran", fchop, tdead, seed, "50n")
                lines.append(f"| {hertz(fchop)} | {dead(tdead)} | {label(seed)} | {tran['gain']:.2f} | "
                             f"{tran['offset_uv']:+.2f} | {settled(fchop, tdead, seed):+.2f} | "
                             f"{tran['ripple_mv']:.1f} | {tran['cm_residue_uv']:.0f} | {tran['points']} | "
                             f"{tran['wall_s']:.1f} |")

    lines += ["", "| fchop | Dead time | Sample | CH1, from INP (fC) | CH1, from INN (fC) | "
              "CH1, into GP less GN (fC) | CH2, from A and B (fC) | CH2, into SG (fC) | CH2, steady current (nA) | "
              "CH1 from INP, core 1 less core 2 (fC) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for fchop in FREQUENCIES:
        for tdead in DEAD_TIMES:
            for seed in SEEDS:
                lines.append(charge_row(get("zero", fchop, tdead, seed, "edges"),
                                        f"{hertz(fchop)} | {dead(tdead)} | {label(seed)}"))

    lines += ["", "| Sample | Step limit | Offset, ia_tran (uV) | Offset, settled (uV) | Ripple (mV) | "
              "settled_plus_ppm, settled_minus_ppm | Common-mode residue, settled (uV) | CH1, from INP (fC) | "
              "CH2, from A and B (fC) | Time points | Run (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for seed in (0, 26, 12):
        for limit in ("50n", "5n", "edges"):
            tran = get("tran", "50k", "20n", seed, limit)
            zero = get("zero", "50k", "20n", seed, limit)
            if not (tran or zero):
                continue
            gain = get("tran", "50k", "20n", seed, "50n")["gain"]
            both = lambda terminals: mean([zero[f"q{c}_{n}_{k}"]
                                           for c in (1, 2) for n in terminals for k in (1, 2)])
            cells = [f"{tran['offset_uv']:+.2f}" if tran else "",
                     f"{zero['zero_v'] / gain * 1e6:+.2f}" if zero else "",
                     f"{tran['ripple_mv']:.2f}" if tran else "",
                     f"{tran['settled_plus_ppm']:.1f}, {tran['settled_minus_ppm']:.1f}" if tran else "",
                     f"{zero['cm_residue_uv']:.0f}" if zero else "",
                     f"{both(['inp']):.2f}" if zero else "", f"{both(['a', 'b']):.2f}" if zero else "",
                     " / ".join(str(r["points"]) for r in (tran, zero) if r),
                     " / ".join(f"{r['wall_s']:.1f}" for r in (tran, zero) if r)]
            limit_text = "50 ns, corners through the edges" if limit == "edges" else dead(limit)
            lines.append(f"| {label(seed)} | {limit_text} | " + " | ".join(cells) + " |")

    lines += ["", "| Sample | Offset, 120 to 160 us (uV) | Offset, ia_tran, 160 to 200 us (uV) | "
              "Offset, settled (uV) | CMRR, ia_tran (dB) | CMRR against the settled offset (dB) |",
              "|---|---|---|---|---|---|"]
    for seed in SEEDS[1:]:
        tran = get("tran", "50k", "20n", seed, "50n")
        zero = get("zero", "50k", "20n", seed, "edges")
        step = abs(tran["step_cm"] - tran["zero_cm"])
        cmrr = 20 * np.log10(tran["gain"] * step / abs(tran["cm_v"] - zero["zero_v"]))
        lines.append(f"| {seed} | {tran['offset_early_uv']:+.2f} | {tran['offset_uv']:+.2f} | "
                     f"{settled('50k', '20n', seed):+.2f} | {tran['cmrr_db']:.1f} | {cmrr:.1f} |")

    lines += ["", "| Sample | Held in phase 1 (uV) | Held in phase 2 (uV) | Mean of both (uV) | "
              "Chopped, settled (uV) |",
              "|---|---|---|---|---|"]
    for seed in SEEDS[1:]:
        gain = get("tran", "50k", "20n", seed, "50n")["gain"]
        held = [get("static", "50k", "20n", seed, phase)["static_v"] / gain * 1e6 for phase in ("phase1", "phase2")]
        lines.append(f"| {seed} | {held[0]:+.1f} | {held[1]:+.1f} | {mean(held):+.2f} | "
                     f"{settled('50k', '20n', seed):+.2f} |")

    lines += ["", "| Load on each output | Offset, settled (uV) | Ripple (mV) | Common-mode residue (uV) | "
              "CH1, from INP (fC) |", "|---|---|---|---|---|"]
    for cload in ("0.5p", "3p", "10p"):
        zero = get("zero", "50k", "20n", 26, "edges", cload=cload)
        charge = mean([zero[f"q{c}_inp_{k}"] for c in (1, 2) for k in (1, 2)])
        lines.append(f"| {cload[:-1]} pF | {settled('50k', '20n', 26, cload):+.2f} | {zero['ripple_mv']:.1f} | "
                     f"{zero['cm_residue_uv']:.0f} | {charge:.2f} |")

    lines += ["", "| Corner | PH1B behind PH1 (ns) | PH2B behind PH2 (ns) |", "|---|---|---|"]
    for corner in ("tt", "ss_cold"):
        zero = get("zero", "50k", "20n", 0, "edges", corner=corner)
        lines.append(f"| {corner} | {zero['ph1b_delay_ns']:.2f} | {zero['ph2b_delay_ns']:.2f} |")
    return "\n".join(lines) + "\n"


def charge_row(zero, label):
    """Charges of one run, each the mean over both changes and both cores"""
    both = lambda terminal: mean([zero[f"q{c}_{terminal}_{k}"] for c in (1, 2) for k in (1, 2)])
    gates = mean([zero[f"q{c}_gp_{k}"] - zero[f"q{c}_gn_{k}"] for c in (1, 2) for k in (1, 2)])
    outputs = mean([both("a"), both("b")])
    skew = mean([zero[f"q1_inp_{k}"] - zero[f"q2_inp_{k}"] for k in (1, 2)])
    steady = max(abs(zero[f"i{c}_sg_{k}"]) for c in (1, 2) for k in (1, 2))
    return (f"| {label} | {both('inp'):.2f} | {both('inn'):.2f} | {gates:+.2f} | {outputs:.2f} | "
            f"{both('sg'):.2f} | {steady:.1f} | {skew:+.2f} |")


def main():
    parser = argparse.ArgumentParser(description="Dead time and chop frequency of the amplifier")
    parser.add_argument("--cores", default="4,5", help="one run at a time on each of these cores")
    parser.add_argument("--reuse", action="store_true", help="keep the figures of runs whose deck is unchanged")
    arguments = parser.parse_args()
    core_list = [int(core) for core in arguments.cores.split(",")]

    # Take the decks and start-up file of signoff's ia_tran at each corner
    for corner in ("tt", "ss_cold"):
        print(f"signoff sim ia_tran at {corner}", flush=True)
        out = WORK / f"signoff_{corner}"
        subprocess.run(["taskset", "-c", str(core_list[0]), *SIGNOFF, "--corner", corner, "--out", str(out)],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL)

    # Run every case, one run per core at a time
    cores = queue.Queue()
    for core in core_list:
        cores.put(core)
    every = cases()
    with ThreadPoolExecutor(max_workers=len(core_list)) as pool:
        results = list(pool.map(lambda case: run(case, cores, arguments.reuse), every))
    records = [dict(case, name=name(case), **result) for case, result in zip(every, results)]
    (WORK / "results.json").write_text(json.dumps(records, indent=1) + "\n")
    text = tables(records)
    (WORK / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
