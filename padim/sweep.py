"""Characterisation decks and runs"""

import json
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from padim import kit

# Grid of one table, in volts as the device sees them for an nfet; a pfet's are negated. The
# sweep starts VDS at 0, but the table starts at the next step, because a log-scale
# interpolation of currents cannot run through the zero current at VDS = 0.
VGS = np.round(np.arange(0, 1.2 + 1e-9, 0.025), 4)
VDS_SWEEP = np.round(np.arange(0, 1.2 + 1e-9, 0.025), 4)
VDS = VDS_SWEEP[1:]
VSB = np.round(np.arange(0, 0.4 + 1e-9, 0.05), 4)

# Noise on a coarser grid, at one VDS and no body bias
NOISE_VGS = np.round(np.arange(0.2, 1.2 + 1e-9, 0.1), 4)
NOISE_VDS = 0.6
NOISE_TOP = 1e10   # Hz; the spectra run from 1 Hz to here, a point a decade

# Quantities that ngspice gives for each bias point, and how the table names them
# The intrinsic charge derivatives dQi/dVj of gate, drain and source against gate, drain and source
# with the bulk held, as ngspice gives them (off the diagonal mostly negative), the gate-drain and
# gate-source overlap capacitances, which those derivatives leave out, and the junction capacitances
DEVICE_PARAMETERS = {"gm": "GM", "gds": "GDS", "gmbs": "GMB", "vth": "VTH", "vdsat": "VDSAT",
                     "cgg": "CGG", "cgs": "CGS", "cgd": "CGD", "cdd": "CDD",
                     "cdg": "CDG", "cds": "CDS", "csg": "CSG", "csd": "CSD", "css": "CSS",
                     "cgdo": "CGDO", "cgso": "CGSO", "capbd": "CJD", "capbs": "CJS"}

# Use ngspice's own behaviour, as the sign-off does, not spicelib's compatibility mode
NGspiceSimulator.set_compatibility_mode(None)


class SweepError(RuntimeError):
    pass


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return match.group(1) if match else "unknown"


def instance(index, dev):
    return f"@m.xm{index}.m{dev.model}"


def deck(dev, corner, width, kit_name="sky130A"):
    """One ngspice deck that sweeps every L of the grid at one corner and finger width"""
    sign = dev.polarity
    lines = [f"characterise {dev.name} at {corner.name}, one finger of {width:g} um",
             *kit.model_section(corner.process, kit_name),
             f".temp {corner.temp}",
             "vg g 0 dc 0 ac 1",
             "vd d 0 dc 0",
             "vb b 0 dc 0"]

    # One device a length, each behind its own drain source
    for index, length in enumerate(dev.lengths):
        lines += [f"vd{index} d d{index} dc 0",
                  f"xm{index} d{index} g 0 b {dev.model} w={width:g} l={length:g} nf=1 mult=1 m=1",
                  f"h{index} n{index} 0 vd{index} 1"]

    saves = [f"i(vd{index})" for index in range(len(dev.lengths))]
    saves += [f"{instance(index, dev)}[{name}]" for index in range(len(dev.lengths))
              for name in DEVICE_PARAMETERS]
    step_g = sign * float(VGS[1] - VGS[0])
    step_d = sign * float(VDS_SWEEP[1] - VDS_SWEEP[0])
    lines += [".control", "set num_threads=1", "save " + " ".join(saves)]

    # DC sweeps, one a body bias
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc={-sign * vsb:g}",
                  f"dc vg 0 {sign * VGS[-1]:g} {step_g:g} vd 0 {sign * VDS_SWEEP[-1]:g} {step_d:g}",
                  f"write dc_{index}.raw"]

    # Noise at the coarse grid
    lines += ["alter vb dc=0", f"alter vd dc={sign * NOISE_VDS:g}"]
    # Save everything again, because a save list of device parameters leaves the noise plots empty
    lines += ["save all", "destroy all"]
    for gate_index, vgs in enumerate(NOISE_VGS):
        lines.append(f"alter vg dc={sign * vgs:g}")
        for index in range(len(dev.lengths)):
            lines += [f"noise v(n{index}) vg dec 1 1 {NOISE_TOP:g}",
                      "setplot noise1",
                      f"write noise_{gate_index}_{index}.raw onoise_spectrum",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trace(raw, name):
    for candidate in (name, f"v({name})"):
        if candidate in raw.get_trace_names():
            return np.asarray(raw.get_trace(candidate).get_wave(), dtype=float)
    raise SweepError(f"{raw.raw_filename}: no trace {name}")


def read_runs(folder, dev):
    """Arrays of one run folder, shaped (L, VGS, VDS, VSB) and (L, noise VGS)"""
    shape = (len(dev.lengths), len(VGS), len(VDS), len(VSB))
    data = {name: np.zeros(shape, dtype=np.float32) for name in ["ID", *DEVICE_PARAMETERS.values()]}

    # Read the sweeps, whose inner sweep is VGS, and drop VDS = 0
    def grid(values):
        return values.reshape(len(VDS_SWEEP), len(VGS)).T[:, 1:]

    for body_index in range(len(VSB)):
        raw = RawRead(str(folder / f"dc_{body_index}.raw"), traces_to_read="*", verbose=False)
        for index in range(len(dev.lengths)):
            data["ID"][index, :, :, body_index] = grid(trace(raw, f"i(vd{index})"))
            for name, key in DEVICE_PARAMETERS.items():
                data[key][index, :, :, body_index] = grid(trace(raw, f"{instance(index, dev)}[{name}]"))

    # Magnitudes for a pfet and for the kit's negative trans-capacitances
    for key in ("ID", "CGS", "CGD"):
        data[key] = np.abs(data[key])

    # Split each spectrum into a thermal floor and a flicker part. The floor is the least density
    # from 100 Hz up, because in weak inversion the density rises again above about 100 MHz
    # through the device capacitances. The flicker slope comes from 1 and 10 Hz, because the
    # kit's flicker noise does not fall exactly as 1/f.
    thermal = np.zeros((len(dev.lengths), len(NOISE_VGS)))
    flicker = np.zeros_like(thermal)
    for gate_index in range(len(NOISE_VGS)):
        for index in range(len(dev.lengths)):
            raw = RawRead(str(folder / f"noise_{gate_index}_{index}.raw"), traces_to_read="*",
                          verbose=False)
            spectrum = np.abs(trace(raw, "onoise_spectrum")) ** 2
            frequency = np.abs(np.asarray(raw.get_axis(), dtype=float))
            floor_index = int(np.argmin(np.where(frequency >= 100, spectrum, np.inf)))
            floor = spectrum[floor_index]
            one, ten = spectrum[np.argmin(np.abs(frequency - 1))], spectrum[np.argmin(np.abs(frequency - 10))]
            slope = np.log10((one - floor) / (ten - floor)) if ten > floor and one > ten else 1.0
            thermal[index, gate_index] = floor - (one - floor) / frequency[floor_index] ** slope
            flicker[index, gate_index] = one - thermal[index, gate_index]
            if thermal[index, gate_index] <= 0 or flicker[index, gate_index] <= 0:
                raise SweepError(f"{folder}: the noise of L = {dev.lengths[index]:g} um at "
                                 f"|VGS| = {NOISE_VGS[gate_index]:g} V does not split into thermal "
                                 f"and flicker parts (S = {one:.3g} A2/Hz at 1 Hz, {ten:.3g} at "
                                 f"10 Hz, least {floor:.3g} at {frequency[floor_index]:g} Hz)")
    data["STH"] = thermal
    data["SFL"] = flicker
    return data


def build(device_name, corner_name, width, out_dir, work_dir, kit_name="sky130A", command="",
          timeout=1800):
    """Run one device, corner and finger width in its own folder and write its table"""
    dev = kit.device(device_name)
    corner = kit.corner(corner_name)
    width = kit.finger_width(width)
    folder = Path(work_dir).resolve() / f"{dev.name}_{corner.name}_w{width:g}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / "sweep.sp"
    netlist.write_text(deck(dev, corner, width, kit_name))

    start = time.monotonic()
    code = NGspiceSimulator.run(netlist, timeout=timeout, cwd=folder, exe_log=True)
    log = (folder / "sweep.log").read_text(errors="replace") if (folder / "sweep.log").exists() else ""
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if code != 0 or errors:
        raise SweepError(f"ngspice failed for {dev.name} at {corner.name}, {width:g} um "
                         f"(exit {code}): {'; '.join(errors[:3]) or 'see ' + str(folder)}")
    data = read_runs(folder, dev)
    seconds = time.monotonic() - start

    header = {
        "kit": kit_name, "device": dev.name, "model": dev.model, "polarity": dev.polarity,
        "corner": corner.name, "process": corner.process, "temp": corner.temp,
        "finger_w": width, "ngspice": ngspice_version(), "command": command,
        "runs": 1, "seconds": round(seconds, 1),
        "grid": {"L": list(dev.lengths), "VGS": (dev.polarity * VGS).tolist(),
                 "VDS": (dev.polarity * VDS).tolist(), "VSB": [dev.polarity * v for v in VSB],
                 "NOISE_VGS": (dev.polarity * NOISE_VGS).tolist(),
                 "NOISE_VDS": dev.polarity * NOISE_VDS, "NOISE_VSB": 0.0},
    }
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / table_name(dev.name, corner.name, width)
    np.savez_compressed(path, header=np.array(json.dumps(header)), **data)
    return path


def table_name(device_name, corner_name, width):
    return f"{device_name}_{corner_name}_w{width:g}.npz"


def build_all(devices, corners, widths, out_dir, work_dir, workers=1, kit_name="sky130A",
              command="", progress=print):
    """Build many tables, one ngspice process a worker"""
    jobs = [(device, corner, width) for device in devices for corner in corners for width in widths]
    paths = []
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(build, device, corner, width, out_dir, work_dir, kit_name, command):
                   (device, corner, width) for device, corner, width in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            device, corner, width = futures[future]
            path = future.result()
            progress(f"[{done}/{len(jobs)}] {device} {corner} {width:g} um -> {path}")
            paths.append(path)
    finally:
        # Drop the queued jobs at the first failure, so that it is reported at once
        pool.shutdown(wait=True, cancel_futures=True)
    return paths
