"""Ripple-reduction loop benches as the tests run them"""

from ngspice import AMPLIFIER_CELLS, CORE_CELLS, NETLIST, ROOT, bench_deck, locked_corners, run_deck

BENCH = ROOT / "benches" / "ia_rrl.sp"
DC_BENCH = ROOT / "benches" / "core_dc.sp"
CORNERS = locked_corners()
FCHOP = 50e3
BUDGET_MV = 2.0         # peak differential ripple, the ripple rows
SETTLE_PERIODS = 20
K_WINDOW = (0.25, 1.0)

# Instance lines of the schematics that the variants edit
PAIR_LINE = "xpair FA FB INN INP TAIL VSS input_pair"
OPAMP_LINE = "xopamp GP GN OUT IBIAS A B MG SG FA FB VDD VSS core_opamp"
RRL_LINE = "xrrl OUT FA FB IBIAS PH1 PH1B PH2 PH2B RRL_EN VDD VSS rrl"
CORE_LINES = {"xa1": "xa1 INP FB1 OUTP IBIAS1 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core",
              "xa2": "xa2 INN FB2 OUTN IBIAS2 PH1 PH2 PM1 PM2 RRL_EN VDD VSS core"}
DUT_LINE = "xdut inp inn outp outn ibias ph1 ph2 pm1 pm2 rrl_en vdd 0 chopper_ia"


def copy_cell(name, new_name, edits=()):
    """A cell's own subcircuit under a new name, each (old, new) edit made exactly once

    Only the cell's own .subckt block is copied, because core_opamp.spice also holds the subcells
    of the op-amp and a second copy of them would define each twice.
    """
    text = (NETLIST / f"{name}.spice").read_text()
    heading = f".subckt {name} "
    assert text.count(heading) == 1, f"{name}.spice holds no single {heading!r}"
    start = text.index(heading)
    end = text.index("\n.ends", start) + len("\n.ends")
    text = text[start:end].replace(heading, f".subckt {new_name} ") + "\n"
    for old, new in edits:
        assert text.count(old) == 1, f"{name}.spice holds {old!r} {text.count(old)} times"
        text = text.replace(old, new)
    return text


def variant(offsets=None, leak=None, cut_width=None, leak_cores=("xa1", "xa2")):
    """Cells of an amplifier with planted changes, and the name of its top cell

    offsets maps a core (xa1, xa2) to a source in series with the gate of its pair's first device
    (at INN), leak is a current driven into both integrator inputs of the cores in leak_cores, and
    cut_width replaces that device's finger width in core xa1.
    """
    offsets = offsets or {}
    cells = []
    top_edits = []
    rrl_name = "rrl"
    if leak is not None:
        rrl_name = "rrl_leak"
        cells.append(copy_cell("rrl", rrl_name, [(".ends", f"ileakp VSS IP dc {leak!r}\nileakn VSS IN dc {leak!r}\n.ends")]))
    for core in ("xa1", "xa2"):
        vos = offsets.get(core)
        cut = cut_width if core == "xa1" else None
        leaky = leak is not None and core in leak_cores
        if vos is None and cut is None and not leaky:
            continue
        pair_line = PAIR_LINE
        if cut is not None:
            pair_name = "input_pair_cut"
            if not any(f".subckt {pair_name} " in cell for cell in cells):
                cells.append(copy_cell("input_pair", pair_name, [("XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=5 ",
                                                                  f"XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={cut!r} ")]))
            pair_line = pair_line.replace(" input_pair", f" {pair_name}")
        if vos is not None:
            pair_line = pair_line.replace(" INN ", " INN_FORCED ") + f"\nvforce INN_FORCED INN dc {vos!r}"
        opamp_name = f"core_opamp_{core}"
        cells.append(copy_cell("core_opamp", opamp_name, [(PAIR_LINE, pair_line)]))
        core_name = f"core_{core}"
        cells.append(copy_cell("core", core_name, [(OPAMP_LINE, OPAMP_LINE.replace(" core_opamp", f" {opamp_name}")),
                                                   (RRL_LINE, RRL_LINE.replace(" rrl", f" {rrl_name if leaky else 'rrl'}"))]))
        top_edits.append((CORE_LINES[core], CORE_LINES[core].replace(" core", f" {core_name}")))
    if not top_edits:
        return [], "chopper_ia"
    cells.append(copy_cell("chopper_ia", "chopper_ia_planted", top_edits))
    return cells, "chopper_ia_planted"


def planted_deck(bench, corner, cells, top, edits=()):
    """A bench at a locked corner on the planted amplifier"""
    deck = bench_deck(bench, AMPLIFIER_CELLS, corner=CORNERS[corner], extra=cells).replace("$ROOT", str(ROOT))
    if top != "chopper_ia":
        assert deck.count(DUT_LINE) == 1
        deck = deck.replace(DUT_LINE, DUT_LINE.replace(" chopper_ia", f" {top}"))
    for old, new in edits:
        assert deck.count(old) == 1, old
        deck = deck.replace(old, new)
    return deck


# Figures of one release from reset

def settling(ripples, budget_pp):
    """The first period from which every period's ripple stays within budget_pp, or None"""
    for index in range(len(ripples)):
        if all(value <= budget_pp for value in ripples[index:]):
            return index
    return None


def loop_gains(ripples, floor_share=10.0):
    """k of each period, 1 - (r[n+1] - floor) / (r[n] - floor), while r[n] lies far above the floor

    The floor is the least of the last three periods, the ripple that the loop's own offsets leave.
    """
    if len(ripples) < 5:
        raise ValueError(f"{len(ripples)} periods are too few for a loop gain")
    floor = min(ripples[-3:])
    gains = []
    for first, second in zip(ripples, ripples[1:]):
        if first - floor < floor_share * max(floor, 1e-6):
            break
        gains.append(1.0 - (second - floor) / (first - floor))
    if len(gains) < 2:
        raise ValueError("fewer than two periods lie far enough above the floor for a loop gain")
    return gains


def release(corner, offsets=None, leak=None, periods=None, edits=(), leak_cores=("xa1", "xa2"), cut_width=None):
    """Run the release bench on a planted amplifier; the figures by name, one value a period"""
    cells, top = variant(offsets=offsets, leak=leak, leak_cores=leak_cores, cut_width=cut_width)
    edits = list(edits) + ([] if periods is None else [("let periods = 22", f"let periods = {periods}")])
    figures = run_deck(planted_deck(BENCH, corner, cells, top, edits), f"ia_rrl_{corner}")
    lengths = {name: len(values) for name, values in figures.items() if name != "supply_ua"}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"the release bench printed unequal counts: {lengths}")
    return figures


def gm1_at(corner):
    """The input pair's gm of one core in core_dc at a corner, from an op run"""
    probe = ("let gm1_us = @m.xdut.xopamp.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6\n"
             'echo "gm1_us = $&gm1_us"\n.endc')
    deck = bench_deck(DC_BENCH, CORE_CELLS, corner=CORNERS[corner])
    assert deck.count("\n.endc") == 1
    return run_deck(deck.replace("\n.endc", "\n" + probe), f"core_dc_gm1_{corner}")["gm1_us"][0] * 1e-6


def core_cc(passive_values):
    """Cc of netlist/core_opamp.spice at a corner's MiM coefficients, in F"""
    for line in (NETLIST / "core_opamp.spice").read_text().splitlines():
        if line.startswith("XCC "):
            fields = dict(field.split("=") for field in line.split()[4:])
            side = float(fields["W"])
            assert float(fields["L"]) == side, "Cc is not square"
            return int(fields["m"]) * mim(side, passive_values)
    raise AssertionError("netlist/core_opamp.spice has no XCC line")


def mim(side, passive_values):
    """A square MiM capacitor of a side in um at a corner's coefficients, in F"""
    return (passive_values.mim_p + passive_values.mim_q * side) ** 2 * 1e-15


def hand_ripple(gm1, offset, cc, fchop=FCHOP):
    """Peak-to-peak triangle of an offset's current integrated on Cc for half a chop period"""
    return gm1 * offset / (2 * cc * fchop)


def describe(values, digits=2):
    return " ".join(f"{value:.{digits}f}" for value in values)
