# padim

padim is a gm/ID sizing tool for low-offset amplifiers on SKY130, and its first proof is a
chopper-stabilised instrumentation amplifier for a strain-gauge bridge. The amplifier runs from
1.2 V on `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` transistors, with
`res_high_po` resistors and MiM capacitors. Two chopped folded-cascode cores share one gain
resistor, so that the gain is 1 + 2 R2/Rg and the output is differential.

The amplifier is built cell by cell. Each cell has a SPICE schematic in `netlist/`, a Magic Tcl
generator in `layout/` that draws it from the sizes in `sizing/`, and testbenches in `benches/` that
the sign-off simulates on the extracted layout at every corner.

| Cell | Contents | State |
|---|---|---|
| `input_pair` | the core's NMOS input pair, 48 fingers of 5 um / 1 um per device, common centroid, guard ring | drawn; DRC, LVS, extraction and its own rows pass |
| `input_chopper` | CH1 of one core, four transmission gates of 40 um nfet and 40 um pfet | drawn; DRC, LVS, extraction and its own rows pass |
| `feedback_array` | R2A, Rg and R2B in 36 units of `res_high_po` in one interdigitated row | drawn; DRC, LVS, extraction and its own rows pass |
| `opamp_p` | the op-amp's pfets: top sources M3A and M3B in common centroid with dummies, cascodes, second-stage load and bias diodes | drawn, 5705.6 um2; DRC, LVS, extraction and the own checks pass (`doc/core_layout.md`) |
| `opamp_n` | the op-amp's nfets but the input pair: tail, bias, mirror mains M6A and M6B crossed with dummies, cascodes and second stage | drawn, 9738 um2; DRC, LVS, extraction and the own checks pass |
| `compensation` | Cc of six MiM units and Rz in `res_high_po` | drawn, 5086.6 um2; DRC, LVS and extraction pass |
| `output_chopper` | CH2 at the first-stage outputs and the inverters that make PH1B and PH2B | drawn, 108.71 um2; DRC, LVS and extraction pass |
| `rrl` | the ripple-reduction loop of one core: sense capacitor, demodulator, fully differential integrator with its common-mode loops, correction pair and reset, sized by `padim rrl` | drawn, 33380 um2; DRC, LVS and extraction pass; its tests run on the amplifier's schematic (`doc/rrl.md`, `doc/rrl_model.md`) |
| `core` | CH1, the op-amp as padim sized it (`core_opamp`, written by `padim netlist`, of `input_pair`, `opamp_p`, `opamp_n` and `compensation`), `output_chopper` and the RRL | drawn from its parts, 106920 um2; DRC, LVS and extraction pass; after extraction the gain, offset and gain margin rows are met, the phase margin with 3 pF is not at ff_hot (`doc/core_layout.md`, `doc/core_schematic.md`) |
| `chopper_ia` | two cores, the feedback array, Cf across each R2 and the bias mirror | schematic only; `ia_loop` and `ia_tran` run on it with the chop clock (`doc/ia_loop.md`, `doc/ia_tran.md`, `doc/dead_time.md`); not drawn yet |

## The sizing tool

padim characterises the two lvt devices of the kit with batch ngspice and keeps the results as
lookup tables, one for each device, corner and finger width. The corners are the five process
sections at -40, 27 and 125 C (named like `tt27`, `ss-40` and `ff125`), and the finger widths are
1, 2 and 5 um, because the kit's model bins change with the width of one finger.

    pip install .                        # gives the padim command
    padim tables --corners tt27 ss-40    # build tables into build/tables
    padim plot --device nfet_01v8_lvt --width 5 --corners tt27 ss-40 ff125

In Python you look a quantity up by VGS, or by gm/ID on the branch above the gm/ID peak:

    from padim.table import open_table
    table = open_table("build/tables", "nfet_01v8_lvt", "tt27", 5)
    table.lookup("GM_GDS", L=1, GM_ID=20, VDS=0.6)
    table.lookup_vgs(L=1, GM_ID=20, VDS=0.6)

`make tables` builds the whole set and `make tables-ci` the corners and widths that the tests read.
Both also run `padim passives`, which measures the MiM capacitor and `res_high_po_0p69` at every
corner of the locked limits, with that corner's resistor and capacitor sections, and keeps the
coefficients beside the tables in `passives.toml`. The grid, the accuracy against ngspice, the
passives, the limits of the tables and the time and memory they take are in `doc/tables.md`.

padim also measures the mismatch coefficients of both devices from pair Monte Carlo:

    padim pelgrom                        # writes sizing/pelgrom.toml; `make pelgrom` also draws the chart

The method, the coefficients and their check against forced-current pairs are in `doc/pelgrom.md`.

The core op-amp is sized against `specs/core.toml`, which holds its rows at 1.2 V and its sizes as
drawn. padim found them with scipy, searching from a first cut of gm/ID and L for the least supply
current that meets every row at all seven corners. That search does not end at the same point on
every machine, so for the core it is off, and `padim size` evaluates the drawn sizes (`doc/core_sizing.md`,
"Drawn sizes and the search"):

    padim size specs/core.toml           # writes sizing/core.toml and prints every corner

The model solves the node voltages at each of the seven corners with W fixed, and predicts gain,
phase margin and gain margin (from the node equations of the whole op-amp), GBW, offset sigma,
thermal noise, supply current and headroom slack. Cc and Rz are drawn as MiM plates and one
`res_high_po_0p69` unit, and the model takes them at each corner's measured value. The circuit,
the model and the predictions are in `doc/core_sizing.md`. `padim verify` simulates the sized op-amp
at every corner and compares each prediction with ngspice:

    padim verify sizing/core.toml        # op, loop gain, noise, 200 offset samples and the offset terms

`make verify-check` runs it in CI and fails unless every miss stands in `signoff/pending`. The
comparison is in `doc/core_verify.md`.

The core that is drawn is the one that padim sized. `padim netlist` writes it as a subcircuit of
kit devices (the input pair as the `input_pair` cell, Cc and Rz as the MiM and `res_high_po_0p69`
devices) and the sizes that the Magic generators read:

    padim netlist sizing/core.toml       # writes netlist/core_opamp.spice and sizing/core_cells.toml

Both files are generated, and `make netlist-check` regenerates them in CI and compares. A sizing of
another topology, a device that the kit lacks and an input pair that differs from the drawn cell
are refused.

The class-AB op-amp has its spec in `specs/classab.toml` and uses the same commands:

    padim floors specs/classab.toml      # every path at every corner, and a run of the stage alone where it has no window
    padim size specs/classab.toml        # the floors, first cut, search and sizing/classab.toml
    padim verify sizing/classab.toml     # as for the core, with the output current held at 0.9 V and 0.3 V

`make verify-classab` runs the verify in CI; the class-AB sizing rebuild (`make sizing-classab-check`)
is not a CI step. The model, the sizing, the comparison with Table 4.4 of the book and the misses
are in `doc/classab.md`, the comparison with ngspice in `doc/classab_verify.md`.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the testbenches over corners and mismatch, and the planted faults |
| ngspice 45 | testbenches and the tests, with its XSPICE code models for the chop clock |
| Icarus Verilog | the chop clock's RTL test (`.ci/run` installs Debian's `iverilog` where it is missing) |
| Magic 8.3 and Netgen 1.5 | layout generation, extraction and LVS |
| KLayout 0.30 | DRC and the own guard-ring check |
| Python 3.11 | padim, tests and own checks; `make setup` installs padim and its packages (NumPy, SciPy, spicelib, Matplotlib, pytest, KLayout) into `build/venv` |
| SKY130 in `$PDK_ROOT` (sky130A) | models, rules and device generators |

## Commands

    make run     # sets up, builds every cell's layout, runs the own checks and then signoff
    make test    # sets up and runs the tests

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its
reason; the project is not signed off while that list holds a row. `.ci/run` runs the tests, builds
every cell, runs `signoff run signoff/chopper_ia.toml` whole and prints the pending list and the time
of each step. The step times on two cores, before and after the kit's sections replaced `.lib`, are in
`doc/ci_budget.md`.

## Chop clock

Every chopped testbench takes its phases from `benches/chop_clock.inc`, XSPICE digital models of
the same logic as `rtl/chop_clock.v`: PH1 and PH2 for CH1 and the RRL's demodulator with a dead time
(20 ns nominal), and PM1 and PM2 for CH2 with an overlap (10 ns nominal), at 50 kHz. `make rtl-check` runs the
RTL's own testbench in Icarus, and `tests/test_chop_clock.py` also compares the XSPICE clock with
the RTL edge by edge. The phases, the edge order and the measured figures are in `doc/chop_clock.md`.

## Own layout checks

An extraction cannot show a guard ring, a common centroid, dummy fingers or the order of resistor
units, and the kit's mismatch model has no gradient, so no simulated row can show them either.
`make checks` therefore runs these KLayout checks on the GDS before signoff. Each prints what it
found and ends in a line `CHECK: PASS: ...` or `CHECK: FAIL: ...` that names the cell, row and
device or group.

| Check | Cell | Fails when |
|---|---|---|
| `checks/guard_ring.py` | `input_pair` | a gate lies outside every closed p+ tap ring on VSS |
| `checks/matching.py dummies` | `input_pair` | a row of G1 and G2 fingers does not end at both sides in a dummy finger whose gate is on a labelled net other than G1 and G2 |
| `checks/matching.py centroid` | `input_pair` | the gate-area centroids of G1 and G2 lie more than 0.05 um apart in x or y, or the gate areas of the two devices in one row differ by more than 0.1 % |
| `checks/matching.py dummies --by drain` | `opamp_p`, `opamp_n` | the same for the top sources (FA, FB) and the mirror mains (XA, XB), whose fingers are named by the drain strip beside them and counted only on the shared gate (`--gate PB`, `--gate MG`); a finger with gate and both strips on one net is a dummy |
| `checks/matching.py centroid --by drain` | `opamp_p`, `opamp_n` | the same centroid and area rule for the top sources and the mirror mains |
| `checks/matching.py interdigitation` | `feedback_array` | a row does not end in a dummy unit at each side, two neighbouring units of one group stand away from the mirror line, or the centroids of R2A, R2B and Rg along the row lie more than 0.05 um apart |

The checks find the devices from the layout's own connectivity. A gate is named by the labels of
its poly net, traced through licon and the metal stack. A resistor unit is poly under the resistor
marker (66/13), and the groups are traced from the port labels: R2A is the chain of units from OUT1
to FB1, R2B the chain from OUT2 to FB2, and Rg the units between FB1 and FB2. A unit with both
heads on one labelled net is a dummy. The 0.05 um tolerance lies just under the shift that one
exchanged pair of neighbouring fingers of the input pair makes (2 x 1.29 um / 48 = 0.054 um).

Each check has a planted fault in `signoff/chopper_ia.toml` that `signoff run` applies to a copy:
`guard_ring_removed`, `pair_without_dummies`, `pair_aabb`, `array_units_swapped`, and for the
op-amp's pairs `top_sources_aabb` and `mirror_uncrossed`.

## Input pair

| Port | Description |
|---|---|
| D1, D2 | drains, to the folding nodes of the core |
| G1, G2 | gates, from the input chopper |
| TAIL | common source, to the tail current source |
| VSS | substrate, guard ring and dummy gates |

Each device is 48 fingers of W = 5 um and L = 1 um (240 um2 of gate), spread over four rows so
that both devices share one centroid. Every row ends in a dummy finger, and a p+ substrate-tap ring
on VSS encloses the whole pair. The sign-off holds the extracted pair to these rows of its own:

| Row | Bench figure | Limit | Corners |
|---|---|---|---|
| `pair_gm` | gm of one device at 3 uA | at least 55 uS | every corner |
| `pair_vgs` | VGS at 3 uA with the gates at 0.6 V | at most 0.48 V, so the tail keeps 0.12 V | every corner |
| `pair_offset_mc` | input offset, sigma over 40 samples | at most 0.6 mV | tt with mismatch |

The kit's VT mismatch coefficient for the lvt nfet (5.456 mV um) gives a hand value of
sqrt(2) x 5.456 / sqrt(240) = 0.50 mV for the pair. The table below gives the worst figure of each
row from `signoff run signoff/chopper_ia.toml` in `.ci/run` on a fresh clone (2026-12-19), on the
extracted layout, and the schematic figures of `tests/test_input_pair.py` in the same run.

| Figure | Extracted layout | Schematic test |
|---|---|---|
| gm of one device | 64.5 uS at ss_hot (100.4 uS at most) | 82.8 uS at tt, equal to one device run directly within 0.1 % |
| VGS | 0.468 V at fs_cold (0.290 V at least) | 0.468 V at fs_cold, equal to the direct run |
| Offset sigma | 0.475 mV over 40 samples | 0.506 mV over 200 samples, hand value 0.498 mV |
| Area | 1195.5 um2 (42.4 um x 27.8 um) | |

The guard ring, the common centroid and the dummy fingers are held by the own layout checks.

## Input chopper

| Port | Description |
|---|---|
| IN1, IN2 | inputs of the core (the bridge side and the feedback node) |
| OUT1, OUT2 | to the input pair's gates G1 and G2 |
| PH1, PH1B | the non-overlapping phase that passes IN1 to OUT1 and IN2 to OUT2, and its complement |
| PH2, PH2B | the phase that swaps them (IN1 to OUT2, IN2 to OUT1), and its complement |
| VDD, VSS | n-well and substrate |

Each gate is an nfet of 8 fingers of 5 um / 0.25 um and a pfet of 8 fingers of 5 um / 0.35 um.
The gates were sized from direct runs at ss -40 C, where the transmission gate at a 0.6 V common
mode is slowest by far. At that corner the lvt nfet conducts better at L = 0.25 um than at
0.15 um, so 40 um of each device gives about 16 kOhm where the plan asked for about 25 kOhm. The
nfets form one row and the pfets one row in an n-well above it. The right half of the cell mirrors
the left with IN1 and IN2 and OUT1 and OUT2 exchanged, so both outputs see the same wiring and the
same coupling to the clock lines.

| Row | Bench figure | Limit | Extracted layout | Former 0.5 ns step |
|---|---|---|---|---|
| `ch1_ron` | on-resistance of each of the four gates, 1 mV across at 0.6 V | at most 25 kOhm at every corner | 16.11 kOhm at ss_cold, 0.37 kOhm at least (ff_hot) | |
| `ch1_charge_ph1_mc` | OUT1's charge less OUT2's when PH1 opens, 1 pF on each output | mean +/- 3 sigma within +/- 2 fC | -0.3205 to +0.3179 fC, sigma 0.1064 fC | -0.3195 to +0.3163 fC, sigma 0.1060 fC |
| `ch1_charge_ph2_mc` | the same when PH2 opens | mean +/- 3 sigma within +/- 2 fC | -0.4182 to +0.3787 fC, sigma 0.1328 fC | -0.4173 to +0.3771 fC, sigma 0.1324 fC |
| Area | | | 399.1 um2 (22.9 um x 17.3 um) | |

The `ch1_ron` figures are from `signoff sim signoff/chopper_ia.toml ch1_ron` on the layout extracted
with wire resistance (2026-12-19). The charge figures are from `signoff sim signoff/chopper_ia.toml
ch1_charge --samples 40` on the same layout (2026-12-20), run once with the bench's present 5 ns
step limit and once with its former 0.5 ns limit. A source in the bench that drives nothing has pwl
corners every 0.25 ns through each 1 ns clock edge, so that ngspice still takes short steps at the
edges. Between the two runs, dq1_fc and dq2_fc of one sample differ by at most 1.5 aF. One run of
one sample (tt_sample_1) takes 2.7 s on one core, against about 15 s with the 0.5 ns limit, and the
40 samples took 60 s on two cores instead of 7 minutes. Each output takes about -10.8 fC when its
gate opens. The 2 fC limit keeps the residual offset of the injection, about 2 fchop R dq, under
5 uV at 50 kHz with 25 kOhm of source and switch resistance.

## Feedback array

| Port | Description |
|---|---|
| OUT1, OUT2 | outer ends of R2A and R2B, to the core outputs |
| FB1, FB2 | ends of Rg, to the inverting inputs of the cores |
| VSS | substrate, tap strips and dummy units |

The array is one row of 36 units of `sky130_fd_pr__res_high_po_0p69` (w = 0.69 um, l = 105 um), a
dummy at each end and the 34 active units between them in the order

    D ABGABGABGABGABGAB BAGBAGBAGBAGBAGBA D

where A is R2A, B is R2B and G is Rg. Because the order is mirror-symmetric, the three groups share
one centroid. A p+ tap strip on VSS runs between every two units and joins a tap ring around the
row. Every unit therefore has the same neighbours, and no point of a resistor lies more than 1 um
from a tap. The dummies have both ends on the ring. Beyond the ring at each end, the FB bus of Rg
and the series links of R2A and R2B run in metal1, and every unit end reaches its track through a
metal2 stub. FB1 is the bottom bus and FB2 the top one, both labelled at the middle of the row.
OUT1 leaves at the bottom edge and OUT2 at the top edge.

Every unit carries metal2 over both of its heads at the same x, and one metal2 rectangle along a
unit shorts that unit alone. The generator prints this span for each R2A unit. A fault can short
R2A_5 with a single line before the check and write step:

    rect metal2 {*}[dict get $span R2A_5]

The table gives the figures of `signoff sim signoff/chopper_ia.toml array` on the extracted layout
and with `--schematic`, at every corner and over 40 mismatch samples at tt.

| Row | Limit | Extracted layout | Schematic |
|---|---|---|---|
| `array_ratio` | 239.88 to 240.12 | 239.98 to 239.99 | 240.00 |
| `array_ratio_mc` | mean +/- 3 sigma within 239.16 to 240.84 | 239.33 to 240.73 (sigma 0.234) | 239.35 to 240.71 (sigma 0.227) |
| `array_wiring` | +/- 0.05 % | 0.009 % to 0.022 %, highest for Rg at ff_cold | 0 |
| Area | | 8157.6 um2 (66.8 um x 122.1 um) | |
