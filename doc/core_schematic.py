#!/usr/bin/env python3
"""Core schematic against the op-amp alone"""

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from padim import kit, passives  # noqa: E402

NETLIST = ROOT / "netlist"
CELLS = [NETLIST / "input_pair.spice", NETLIST / "input_chopper.spice", NETLIST / "core_opamp.spice",
         NETLIST / "rrl.spice", NETLIST / "output_chopper.spice"]
BENCH = ROOT / "benches" / "core_ac.sp"
LOADS = ("0.5p", "3p")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def output_chopper(instance, prefix):
    """The lines of the output_chopper cell that begin with prefix, on the nets of the core's instance"""
    lines = (NETLIST / "output_chopper.spice").read_text().splitlines()
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt output_chopper "))
    nets = instance.split()[1:-1]
    assert len(nets) == len(ports), instance
    rename = dict(zip(ports, nets))
    chosen = []
    for line in lines:
        if line.startswith(prefix):
            words = line.split()
            chosen.append(" ".join([words[0], *(rename.get(word, word) for word in words[1:5]), *words[5:]]))
    assert chosen, prefix
    return chosen


def variant(name):
    """The core's subcircuit with some of its parts left out; a part left out is a wire"""
    lines = (NETLIST / "core.spice").read_text().splitlines()
    body = [line for line in lines if not line.startswith("*") and line.strip()]
    keep = []
    for line in body:
        if line.startswith("xch1") and name in ("opamp", "ch2"):
            line = "* CH1 left out\nrch1p INP GP 1e-3\nrch1n INN GN 1e-3"
        elif line.startswith("xch2") and name != "core":
            # Keep the switches or the inverters of the cell alone, each on the core's nets
            parts = {"opamp": [], "ch1": output_chopper(line, "XI"), "ch2": output_chopper(line, "XS")}[name]
            if not parts:
                continue
            line = "\n".join(parts)
        elif line.startswith("xrrl") and name != "core":
            line = "* RRL left out: its correction pair's draw\nidrawa FA VSS dc 0.25u\nidrawb FB VSS dc 0.25u"
        keep.append(line)
    if name in ("opamp", "ch1"):
        keep.insert(-1, "* CH2 left out: A drives MG and B drives SG\nrch2a A MG 1e-3\nrch2b B SG 1e-3")
    return "\n".join(keep) + "\n"


def run(corner, variant_name, load, folder):
    """One core_ac run, its figures printed as name = number"""
    values = passives.load(ROOT / "build" / "tables" / "passives.toml").values(corner).corner
    bench = BENCH.read_text().splitlines()
    deck = [bench[0], *kit.corner_section(values.process, values.res, values.cap), f".temp {values.temp:g}",
            ".param vdd=1.2"]
    deck += [f".include {cell}" for cell in CELLS]
    deck += [line.replace(".param cload=3p", f".param cload={load}") for line in bench[1:]]
    path = Path(folder) / f"{corner}_{variant_name}_{load}"
    path.mkdir(parents=True)
    (path / "core.spice").write_text(variant(variant_name))
    text = "\n".join(deck).replace(".control", f".include {path / 'core.spice'}\n.control", 1)
    (path / "run.sp").write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("dc_gain_db", "pm_deg", "gm_db") if name not in figures]
    if result.returncode or missing:
        raise SystemExit(f"{path}: ngspice exit {result.returncode}, no {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    corners = list(passives.load(ROOT / "build" / "tables" / "passives.toml").corners)
    variants = ("opamp", "ch1", "ch2", "core")
    jobs = [(corner, name, load) for corner in corners for name in variants for load in LOADS]
    with tempfile.TemporaryDirectory(prefix="core-schematic-") as folder:
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job, folder), jobs)))
    print("| Corner | Load | Figure | Op-amp alone | With CH1 and the inverters | With CH2 | Core with the RRL |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for load in LOADS:
            for figure, label in (("dc_gain_db", "DC gain (dB)"), ("pm_deg", "phase margin (deg)"),
                                  ("gm_db", "gain margin (dB)")):
                if figure == "dc_gain_db" and load != LOADS[0]:
                    continue
                shown = " | ".join(f"{results[(corner, name, load)][figure]:.2f}" for name in variants)
                print(f"| {corner} | {load}F | {label} | {shown} |")


if __name__ == "__main__":
    main()
