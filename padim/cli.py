"""The padim command"""

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from padim import kit


def tables(arguments):
    from padim import sweep

    devices = arguments.devices or list(kit.DEVICES)
    corners = arguments.corners or list(kit.CORNERS)
    widths = arguments.widths or list(kit.FINGER_WIDTHS)
    kit.kit_path(arguments.kit)
    for name in devices:
        kit.device(name)
    for name in corners:
        kit.corner(name)
    for width in widths:
        kit.finger_width(width)

    command = "padim " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    count = len(devices) * len(corners) * len(widths)
    print(f"padim tables: {count} tables ({len(devices)} devices, {len(corners)} corners, "
          f"{len(widths)} finger widths) into {arguments.out} with {arguments.workers} workers",
          flush=True)
    start = time.monotonic()
    sweep.build_all(devices, corners, widths, arguments.out, arguments.work, arguments.workers,
                    arguments.kit, command, progress=lambda line: print(line, flush=True))
    print(f"padim tables: {count} tables in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def pelgrom(arguments):
    from padim import mismatch

    devices = [kit.device(name).name for name in (arguments.devices or list(kit.DEVICES))]
    temps = arguments.temps or list(mismatch.TEMPERATURES)
    kit.kit_path(arguments.kit)

    # Name the command by what decides the file's content, so that a rebuild elsewhere compares
    command = "padim pelgrom"
    if arguments.devices:
        command += " --devices " + " ".join(devices)
    if arguments.temps:
        command += " --temps " + " ".join(str(temp) for temp in temps)
    if arguments.pairs != mismatch.PAIRS:
        command += f" --pairs {arguments.pairs}"

    runs = len(devices) * len(temps) * (len(mismatch.SIZES) + 1)
    print(f"padim pelgrom: {len(devices)} devices at {', '.join(f'{t} C' for t in temps)}, "
          f"{len(mismatch.SIZES)} sizes of {arguments.pairs} pairs, {runs} ngspice runs on "
          f"{arguments.workers} workers", flush=True)
    start = time.monotonic()
    fits = mismatch.measure_all(devices, temps, arguments.work, arguments.pairs, arguments.workers,
                                arguments.kit, progress=lambda line: print(line, flush=True))
    for fitted in fits:
        for line in mismatch.describe(fitted):
            print(line, flush=True)
    path = mismatch.write_coefficients(arguments.out, fits, arguments.pairs, command)
    print(f"wrote {path}", flush=True)
    if arguments.plot:
        from padim import plot as plotting
        print(f"wrote {plotting.pelgrom_chart(fits, arguments.plot)}", flush=True)
    print(f"padim pelgrom: {runs} runs in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def size(arguments):
    from padim import size as sizing

    command = "padim size " + " ".join(shlex.quote(str(word)) for word in [arguments.spec])
    sizing.size(arguments.spec, arguments.out, arguments.tables, command, log=lambda line: print(line, flush=True),
                workers=arguments.workers)
    return 0


def rrl(arguments):
    from padim import rrl as ripple

    command = "padim rrl " + shlex.quote(str(arguments.spec))
    ripple.size(arguments.spec, arguments.out, arguments.tables, command, log=lambda line: print(line, flush=True),
                workers=arguments.workers)
    return 0


def verify(arguments):
    from padim import verify as verifying

    report = verifying.verify(arguments.sizing, arguments.tables, arguments.work, arguments.workers,
                              arguments.kit, reuse=arguments.reuse, log=lambda line: print(line, flush=True))
    for line in verifying.printout(report):
        print(line, flush=True)
    if arguments.report:
        print(f"wrote {verifying.write_report(report, arguments.report, arguments.sizing)}", flush=True)
    if arguments.expect:
        problems = verifying.against_pending(report, arguments.expect)
        for problem in problems:
            print(f"padim verify: {problem}", flush=True)
        if problems:
            print(f"padim verify: FAIL: {len(problems)} misses and pending rows disagree", flush=True)
            return 1
        print(f"padim verify: PASS: every miss stands in {arguments.expect}", flush=True)
    return 0


def netlist(arguments):
    from padim import netlist as netlisting

    for path in netlisting.write(arguments.sizing, arguments.netlist, arguments.sizes):
        print(f"wrote {path}", flush=True)
    return 0


def plot(arguments):
    from padim import plot as plotting

    corners = arguments.corners or ["tt27"]
    paths = plotting.gm_id_charts(arguments.tables, arguments.device, arguments.width, corners,
                                  arguments.out, vds=arguments.vds, vsb=arguments.vsb)
    for path in paths:
        print(f"wrote {path}", flush=True)
    return 0


def floors(arguments):
    from padim import floors as flooring
    from padim import spec as specs
    from padim.table import TableCache

    spec = specs.load(arguments.spec)
    command = "padim floors " + " ".join(shlex.quote(str(word)) for word in sys.argv[2:])
    started = time.monotonic()
    studies, runs = flooring.floors(spec, TableCache(arguments.tables), arguments.work,
                                    log=lambda line: print(line, flush=True))
    print(f"padim floors: {len(studies)} variants and {len(runs)} runs of the output stage in "
          f"{time.monotonic() - started:.1f} s", flush=True)
    if arguments.report:
        print(f"wrote {flooring.report(spec, studies, runs, arguments.report, command)}", flush=True)
    return 0


def passives(arguments):
    from padim import passives as passive

    command = f"padim passives --limits {shlex.quote(str(arguments.limits))}"
    if arguments.kit != "sky130A":
        command += f" --kit {shlex.quote(arguments.kit)}"
    print(f"padim passives: {passive.MIM} and {passive.RESISTOR} at the corners of {arguments.limits}, "
          f"ratios against {passive.REFERENCE}", flush=True)
    start = time.monotonic()
    measured = passive.measure(arguments.limits, arguments.out, arguments.work, arguments.kit, command,
                               progress=lambda line: print(line, flush=True))
    print(f"wrote {measured.path}", flush=True)
    print(f"padim passives: {len(measured.corners)} corners in {time.monotonic() - start:.1f} s", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padim", description="gm/ID sizing on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("tables", help="build lookup tables with batch ngspice")
    build.add_argument("--devices", nargs="+", metavar="DEVICE")
    build.add_argument("--corners", nargs="+", metavar="CORNER",
                       help=f"default: all of {' '.join(kit.CORNERS)}")
    build.add_argument("--widths", nargs="+", type=float, metavar="UM",
                       help=f"finger widths, default: {' '.join(f'{w:g}' for w in kit.FINGER_WIDTHS)}")
    build.add_argument("--out", type=Path, default=Path("build/tables"))
    build.add_argument("--work", type=Path, default=Path("build/runs/tables"),
                       help="one run folder a table below this")
    # The cores that this process may use, which taskset may make fewer than the machine has
    build.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    build.add_argument("--kit", default="sky130A")
    build.set_defaults(run=tables)

    fit = commands.add_parser("pelgrom", help="fit Pelgrom coefficients from pair Monte Carlo")
    fit.add_argument("--devices", nargs="+", metavar="DEVICE")
    fit.add_argument("--temps", nargs="+", type=int, metavar="C", help="default: 27 -40 125")
    fit.add_argument("--pairs", type=int, default=200, help="pairs a size (default 200)")
    fit.add_argument("--out", type=Path, default=Path("sizing/pelgrom.toml"))
    fit.add_argument("--work", type=Path, default=Path("build/runs/pelgrom"),
                     help="one run folder a deck below this")
    fit.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    fit.add_argument("--plot", type=Path, help="draw sigma(dVT) against 1/sqrt(W L) into this PNG")
    fit.add_argument("--kit", default="sky130A")
    fit.set_defaults(run=pelgrom)

    sizing = commands.add_parser("size", help="size an op-amp against its spec at every corner")
    sizing.add_argument("spec", type=Path, help="spec file, such as specs/core.toml")
    sizing.add_argument("--out", type=Path, help="sizing file (default sizing/NAME.toml)")
    sizing.add_argument("--tables", type=Path, default=Path("build/tables"))
    sizing.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="processes that share the search's gradients; the sizing does not depend on it")
    sizing.set_defaults(run=size)

    loop = commands.add_parser("rrl", help="size the ripple-reduction loop of the committed core at every corner")
    loop.add_argument("spec", type=Path, help="RRL spec file, such as specs/rrl.toml")
    loop.add_argument("--out", type=Path, default=Path("sizing/rrl.toml"))
    loop.add_argument("--tables", type=Path, default=Path("build/tables"))
    loop.add_argument("--workers", type=int, default=2,
                      help="threads that evaluate the core's corners; the sizing does not depend on it")
    loop.set_defaults(run=rrl)

    floor = commands.add_parser("floors", help="print the supply floors of the class-AB output stage")
    floor.add_argument("spec", type=Path, help="spec file with [[floors]] variants, such as specs/classab.toml")
    floor.add_argument("--tables", type=Path, default=Path("build/tables"))
    floor.add_argument("--work", type=Path, default=Path("build/runs/floors"), help="one run folder a stage run")
    floor.add_argument("--report", type=Path, help="write the tables and the runs as a Markdown page")
    floor.set_defaults(run=floors)

    check = commands.add_parser("verify", help="simulate a sized op-amp and compare it with its prediction")
    check.add_argument("sizing", type=Path, help="sizing file, such as sizing/core.toml")
    check.add_argument("--tables", type=Path, default=Path("build/tables"))
    check.add_argument("--work", type=Path, default=Path("build/runs/verify"), help="one run folder a deck below this")
    check.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    check.add_argument("--kit", default="sky130A")
    check.add_argument("--reuse", action="store_true", help="reuse a finished run whose deck has not changed")
    check.add_argument("--report", type=Path, help="write the comparison as a Markdown page")
    check.add_argument("--expect", type=Path, help="fail unless the misses are exactly the padim:verify rows here")
    check.set_defaults(run=verify)

    passive = commands.add_parser("passives", help="measure the MiM capacitor and res_high_po at every locked corner")
    passive.add_argument("--limits", type=Path, default=Path("signoff/chopper_ia.limits.toml"))
    passive.add_argument("--out", type=Path, default=Path("build/tables/passives.toml"))
    passive.add_argument("--work", type=Path, default=Path("build/runs/passives"),
                         help="one run folder a corner below this")
    passive.add_argument("--kit", default="sky130A")
    passive.set_defaults(run=passives)

    cells = commands.add_parser("netlist", help="write a sized core as subcircuits of kit devices and its cell sizes")
    cells.add_argument("sizing", type=Path, help="sizing file, such as sizing/core.toml")
    cells.add_argument("--netlist", type=Path, default=Path("netlist/core_opamp.spice"))
    cells.add_argument("--sizes", type=Path, default=Path("sizing/core_cells.toml"),
                       help="the sizes that the layout generators read")
    cells.set_defaults(run=netlist)

    charts = commands.add_parser("plot", help="draw gm/ID charts from the tables")
    charts.add_argument("--tables", type=Path, default=Path("build/tables"))
    charts.add_argument("--device", required=True)
    charts.add_argument("--width", type=float, required=True, help="finger width in um")
    charts.add_argument("--corners", nargs="+", metavar="CORNER",
                        help="one corner, or several overlaid (default tt27)")
    charts.add_argument("--vds", type=float, default=0.6, help="|VDS| in V")
    charts.add_argument("--vsb", type=float, default=0.0, help="|VSB| in V")
    charts.add_argument("--out", type=Path, default=Path("build/plots"))
    charts.set_defaults(run=plot)

    arguments = parser.parse_args(argv)
    if arguments.command == "size" and arguments.out is None:
        arguments.out = Path("sizing") / f"{arguments.spec.stem}.toml"
    try:
        return arguments.run(arguments)
    except (kit.KitError, ValueError, RuntimeError, OSError) as error:
        print(f"padim {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
