# Core op-amp sizing

The core of the chopper amplifier is a two-stage folded-cascode op-amp. padim models it from the
lookup tables at every corner and writes its sizes and predictions to `sizing/core.toml`:

    padim size specs/core.toml      # or `make sizing`; prints one table a corner

`specs/core.toml` holds the rows that one core must meet at 1.2 V and the core's sizes as drawn.
`padim size` can make a first cut from gm/ID, let scipy search from it for the least supply current
that meets the rows at all seven corners, round the result to whole fingers and write it. For the
core the search is off (`[search] iterations = 0`): `[start]` gives every group's fingers as drawn,
and `padim size` evaluates them at every corner and writes the same file. CI runs `make
sizing-check`, which regenerates the sizing into `build/sizing/` and compares it with the committed
file.

## Drawn sizes and the search

The drawn sizes are the end point of the search of 2026-12-20, which made 60 iterations from the
first cut below and wrote `sizing/core.toml` until 2026-12-21. That search does
not end at the same point on every machine. On an AMD EPYC whose numpy finds no AVX-512 (the
session machine of 2026-12-21), the same search from the same first cut and tables ended at another
core: Cc 8.32 pF against 9.56, 11 fingers for each top source against 12, PMOS cascodes of
2.9 um against 2.03 um, 36 tail fingers against 40, and a second stage of 4 against 3. After the
rounding it missed noise (34.2 nV/rtHz at ss_hot in the model) and the phase margin with 3 pF
(57.0 degrees at ff_hot) by more than the drawn core does, and `layout/opamp_p.tcl` cannot draw 11
top fingers, which must fill ABBA rows of two-finger units. With the limit raised to 300 iterations
the search converged there (69 iterations, status 0) at yet another core, with three fingers in
each mirror main, which `layout/opamp_n.tcl` does not draw either. The project's CI run of b88676e,
on a machine of its own, also failed `make sizing-check` and `make rrl-check`. The search stops
on a path that it takes many turns on (its supply current moved between 9.8 and 17.7 uA from one
iteration to the next in the run on the EPYC), so a difference in the last bits of a lookup sends
it elsewhere; rounding what SLSQP sees to eight digits did not prevent that.

So the drawn sizes stand in `specs/core.toml` as they are, and the search of the core is off. The
branch currents there are the searched ones to five digits, Cc and `rz_gm` only land on the drawn
plates (6 of 28.08 um) and body (40.71 um), and the rebuild gives the committed file's devices,
passives and predictions to every digit; only its `[search]` table changed (no iterations, and the
shortfalls of the drawn sizes before the rounding step). The search stays in padim and in its
tests, and the class-AB op-amp is still sized by it. A search that ends at one point on every
machine, and whose rounding keeps to the finger steps that the generators draw, is not built; it
stays open in `signoff/pending` (`padim:size:reproducible`).

The Makefile runs every command with numpy's x86-64-v3 code (`NPY_DISABLE_CPU_FEATURES`) and
OpenBLAS's Haswell kernels (`OPENBLAS_CORETYPE`), so that a machine with AVX-512 takes the same code
for exp, log and the like as one without. That these settings make the two kinds give the same
last bits is not shown: no machine with AVX-512 was at hand in this session. On the EPYC, the
search with them gave the same file as without them.

## Circuit

| Device | Group | Drain | Gate | Source | Role |
|---|---|---|---|---|---|
| M1A, M1B | pair | FA, FB | INN, INP | TAIL | NMOS input pair, as drawn in `layout/input_pair.tcl` |
| MT | tail | TAIL | IBIAS | VSS | tail source, a long device in weak inversion |
| M3A, M3B | top | FA, FB | PB | VDD | PMOS current sources at the folding nodes |
| M4A, M4B | pcas | A, B | VBP | FA, FB | PMOS cascodes |
| M5A, M5B | ncas | A, B | VBN | XA, XB | NMOS cascodes of the wide-swing mirror |
| M6A, M6B | mirror | XA, XB | A | VSS | mirror mains; A is the diode node, B the first-stage output |
| M7 | stage2 | OUT | B | VSS | NMOS common-source second stage, at the mirror mains' density |
| M8 | load2 | OUT | PB | VDD | PMOS load of the second stage |
| MB1 | bias_n | IBIAS | IBIAS | VSS | diode of the 1 uA reference |
| MB2, MB3 | bias_pn, bias_p | PB | IBIAS, PB | VSS, VDD | PB diode and the branch that feeds it |
| MB4, MB5 | vbn_src, vbn | VBN | PB, VBN | VDD, VSS | NMOS cascode bias |
| MB6, MB7 | vbp_sink, vbp | VBP | IBIAS, VBP | VSS, VDD | PMOS cascode bias |

Miller compensation runs from B to OUT through Rz in series with Cc. Cc is drawn as square plates
of `sky130_fd_pr__cap_mim_m3_1` in parallel and Rz as one unit of `sky130_fd_pr__res_high_po_0p69`,
and the model takes both at each corner's value (see below). The input chopper, the output chopper
and the ripple-reduction loop are not part of this model; they hold the core in one phase with the
RRL off, as `core_ac` and `core_dc` do. The RRL's correction pair still draws its common mode from
each folding node, so the model and `padim verify` take `fold_draw` (0.25 uA, `[design]` of the
spec) from FA and FB, and the cascodes carry that much less than the top sources give. Every bulk is
at its rail.

## How the model predicts a corner

W and the branch ratios stay as sized. At each corner the node voltages are solved from the bias
network in sweeps until no node moves by more than 0.1 uV: the IBIAS diode, the PB diode and its
feeding branch, the VBN and VBP diodes, the tail at its own VDS, the pair at the tail voltage with
its body effect, the folding nodes from VBP and the cascode's VSG, the mirror source from VBN, the
diode node from the mirror mains, and node B from the second stage's VGS at its current. Every
mirror output takes the current of its reference's VGS at its own VDS, so a tail at 0.21 V
delivers 5.79 uA where its 5:30 ratio asks for 6 uA. A device whose bias leaves a table's grid,
or whose |VDS| falls below VDSAT, ends the corner with a message that names it.

| Figure | Model |
|---|---|
| DC gain | gm1 s Rout1 gm7 / (gds7 + gds8 + 1/rload), Rout1 the cascode mirror's output resistance in parallel with the PMOS cascode's over gds3 + gds1, and s the share of the pair's current that the cascode takes at the folding node, (gm4 + gmb4 + gds4) / (gm4 + gmb4 + gds4 + gds3 + gds1) |
| GBW | gm1 s / (2 pi Cc) A2 / (1 + A2): the pair's current that reaches node B into the Miller integrator of the second stage; gm1 / (2 pi Cc) is printed beside it as gm1_cc_mhz |
| Gain margin | the loop gain below 0 dB where its phase, unwrapped from DC, first falls through -180 degrees, from the same node equations as the phase margin; a loop whose phase never gets there within 1 Hz to 10 GHz has no figure and the corner fails |
| Phase margin | crossover of the loop gain from the node equations of the whole op-amp (`padim/smallsignal.py`): INN driven, every device with gm, gds, gmb, its intrinsic charge derivatives between gate, drain and source, its overlaps and its junctions from the tables at its own bias, Rz and Cc from B to OUT, and OUT loaded by rload, the load and the gate of a replica's M1A (its CGG less half its CGS, because its source follows half the input), as the bench breaks the loop |
| Offset sigma | pair, top sources and mirror mains, each from the Pelgrom fit at the corner's temperature and the group's gm/ID, referred by gm/gm1; the mirror mains by gm/(s gm1), because their current reaches node B without passing the folding node |
| Thermal noise | the same three pairs of devices, each density per ampere read at the same gm/ID on the tables' noise grid, referred as the offset is |
| Supply current | both top sources, the second-stage load, the three bias branches and IBIAS |
| Cc and Rz | the drawn devices at the corner's resistor and capacitor sections and temperature, from the coefficients that `padim passives` measures beside the tables (`doc/tables.md`); at ss_hot Cc is 1.12 times and Rz 1.19 times its tt value, at ff_cold 0.88 and 0.84 times |
| Slack | the least |VDS| - VDSAT of any device |

The first model took the phase margin from poles and zeros and read it 2 to 5 degrees above
ngspice, and it drove the search into designs where ngspice found 0 to 58 degrees. Two terms were
missing. The drain takes the channel charge that the gate moves (CDG, about a third of CGG in
saturation) though the gate hardly sees the drain (CGD near zero), and the kit reports the
gate overlaps apart from those derivatives; with ngspice's own device values in the node
equations, leaving out CDG read the margin about 4 degrees high on the first cut at tt, and
leaving out the overlaps about 3 degrees (a run of the node equations on the `op` values of the
first cut's tt deck, made while this model was written; it is not a committed test). The tables
now hold both (`padim tables`), and `tests/test_tables.py` holds each capacitance of one finger
against the admittances of an AC run within 1 % of CGG. The noise leaves out the cascodes, the
tail and the bias network, whose noise is common to both sides or divided by the cascode gain, and
it holds no flicker noise.

## First cut

Each group of `[start]` gives its finger width, L and either a gm/ID at the sizing corner (tt)
or, for the input pair, its fingers as drawn. W follows from ID/W at that gm/ID, rounded to whole
fingers. The three mirror families (IBIAS, PB and the NMOS mirror with the second stage) share the
finger width and L of their sized member, and each member takes whole fingers in the ratio of its
current. A reference takes the count nearest its ideal one at which every member lands within 5 % of its
design current, and the first cut is refused where that moves the sized member by more than half
its fingers. Rz is 1.5 / gm7 at the sizing corner, rounded to three digits. Cc is drawn as the
fewest plates of at most 30 um that hold it, and Rz as the body length that gives its value at tt,
both on a 0.01 um grid; their values at tt are then taken back from the drawn devices.

| Branch | Current | Sizes |
|---|---|---|
| Input pair | 3 uA a device | 48 fingers of 5 um / 1 um a device, as drawn |
| Tail | 6 uA | 30 fingers of 5 um / 8 um, from 5 at 1 uA |
| Top sources | 4.25 uA a side | 11 fingers of 5 um / 8 um |
| Cascode branches | 1.25 uA a side, 1 uA after the fold's draw of 0.25 uA | PMOS 8 x 5 um / 3 um, NMOS 4 x 5 um / 2 um, mains 1 x 5 um / 4 um |
| Second stage | 3.75 uA, three times the cascode branch, so that the NMOS family rounds | 3 x 5 um / 4 um, load 9 x 5 um / 8 um |
| Bias branches | 0.4 uA each | VBN diode 1 um / 8 um, VBP diode 1 um / 8 um |
| Compensation | | Cc 8.00 pF as 5 plates of 28.13 um, Rz 24.2 kOhm as 50.27 um of body |

This first cut was the `[start]` of `specs/core.toml` until 2026-12-21. It now stands in
`tests/cases/core_first_cut.toml`, from which the tests of the first cut and the search run.

## Search

`padim size` minimises the supply current at the sizing corner with scipy's SLSQP
(`padim/search.py`), subject to every row at all seven corners. Its sixteen variables are the
current densities ID/W at tt of seven groups (the tail, the top sources and the NMOS mirror each
for their mirror family, the two cascodes and the two cascode-bias diodes), the L of the top
sources, both cascodes and the mirror, the pair's, the cascode and the second-stage branch currents,
Cc, and Rz in units of 1/gm7 at tt. The pair stays as drawn (48 fingers of 5 um / 1 um a device),
but its current moves, because the noise row needs more gm1 than the first cut's 3 uA gives. The
bias branches stay at 0.4 uA.

| Variable | Bound |
|---|---|
| current density | the ID/W range that every corner's table reaches between a \|VGS\| of 0.05 and 1.1 V at the group's L range, so that gm/ID at each corner follows from the lookup (finding R2) |
| L | the kit's model bin of the first cut's L, because the binned models jump at the bin edges: top 4.005 to 8 um, PMOS cascode 2.005 to 4 um, NMOS cascode 1.005 to 2 um, mirror 2.005 to 4 um |
| i_pair | 2 to 6 uA a device |
| i_cascode | 1 to 4 uA before the fold's draw; the RRL's correction of up to 450 nA passes through it |
| i_stage2 | 1 to 12 uA |
| Cc | 2 to 20 pF at tt |
| Rz | 0.5 to 4 / gm7 at tt |
| every variable | within a factor of two of the first cut (`[search] reach`, 2 unless the spec sets it) |

The factor of two keeps the search where every corner has a bias. With a factor of four the search
stepped into designs without a bias at tt, where every gradient is zero, and ended there.
Variables are searched as logarithms; gradients are forward differences of 0.1 %, their columns
shared among worker processes, each point's node voltages started from those of the point the
differences start at. Every number that SLSQP sees is rounded to eight significant digits, and
numpy's linear algebra runs on one thread, so two runs on one machine, with any number of workers,
give the same sizing; two machines need not (see "Drawn sizes and the search").

A row that the first cut meets is a hard constraint at every corner. A row that it misses (here the
noise at ss_hot and the gain margin with 0.5 pF at fs_cold) gets an elastic slack, one for all
corners, weighed at ten times its shortfall as a share of its limit against the supply current as
a share of the first cut's. The headroom row is held at each device, not only at the least one,
because the least switches between devices. Inside the search a device below VDSAT keeps its
figures and misses the headroom row, and a corner without a bias misses every row by its whole
limit. The search keeps a guard band inside every limit (`[search] guard`, 4 % of each limit in
`specs/core.toml`), because the rounding to whole fingers moves the mirrors' currents by up to
5 %. The shortfalls that the sizing file's `[search]` table lists are taken against these guarded
limits. The search prints its progress (iteration, supply current, worst row and corner) and
scipy's status and message at its end.

After the search, W is rounded to whole fingers (each family's reference to the count nearest
its ideal one at which every member rounds within 5 % of its current, as in the first cut), L to
the 5 nm grid and the plates of Cc and the body of Rz to 0.01 um, and the rounded design is
evaluated again. Where the rounding breaks a row that the search met, one group's reference gains
or loses a finger, the move that leaves the least shortfall first, until no such row misses.

## Predictions

From the search of 2026-12-20 with the tables and the passives file of `make tables-ci`: 60
iterations, the search's limit, with 1216 evaluations of all seven corners, scipy status 9. `padim
size specs/core.toml` with the drawn sizes and the search off (2026-12-21, the run that wrote the
committed `sizing/core.toml`) gives the same predictions to every digit. Every row is met at every
corner except the thermal noise at the two hot corners, the phase margin with 3 pF at ff_hot and
the gain margin with 0.5 pF at ss_cold.

| Corner | DC gain (dB) | A1 (dB) | PM 0.5 pF (deg) | PM 3 pF (deg) | GM 0.5 pF (dB) | GM 3 pF (dB) | GBW (MHz) | Offset sigma (mV) | Noise (nV/rtHz) | Supply (uA) | Slack (mV) | gm1 (uS) | Cc (pF) | Rz (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 102.5 | 74.4 | 93.9 | 76.4 | 13.92 | 20.0 | 1.47 | 0.689 | 24.2 | 15.1 | 94 | 104.8 | 9.56 | 19.70 |
| ss_cold | 103.1 | 74.5 | 113.9 | 93.2 | 9.04 | 15.8 | 1.51 | 0.672 | 19.3 | 14.5 | 85 | 121.1 | 10.73 | 21.45 |
| ss_hot | 100.9 | 74.0 | 95.1 | 79.6 | 14.81 | 20.9 | 1.04 | 0.695 | 32.3 | 15.3 | 118 | 83.5 | 10.73 | 23.40 |
| ff_cold | 103.0 | 74.2 | 88.4 | 69.8 | 13.94 | 19.8 | 1.97 | 0.682 | 18.9 | 15.0 | 77 | 123.9 | 8.45 | 16.59 |
| ff_hot | 100.6 | 73.5 | 73.0 | 57.3 | 16.01 | 16.2 | 1.34 | 0.709 | 32.1 | 15.7 | 106 | 84.6 | 8.45 | 18.10 |
| sf_cold | 103.4 | 74.9 | 100.2 | 80.9 | 11.91 | 18.1 | 1.70 | 0.648 | 18.8 | 14.4 | 90 | 124.1 | 9.56 | 19.15 |
| fs_cold | 102.4 | 73.5 | 104.4 | 84.6 | 10.60 | 17.3 | 1.72 | 0.711 | 19.4 | 15.0 | 73 | 120.9 | 9.56 | 19.15 |
| Row | at least 90 | at least 70 | at least 60 | at least 60 | at least 10 | at least 10 | at least 1 | at most 0.78 | at most 31.8 | at most 16 | at least 50 | | | |

The offset row is 0.78 mV, so that the RRL's correction pair, budgeted at 0.16 mV, keeps the core
within 0.8 mV (sqrt(0.8^2 - 0.16^2)).

| Branch | Searched |
|---|---|
| Input pair | 48 x 5 um / 1 um a device at 3.97 uA |
| Tail | 40 x 5 um / 8 um, from 5 at 1 uA |
| Top sources | 12 x 5 um / 7.99 um |
| PMOS cascodes | 3 x 5 um / 2.03 um |
| NMOS cascodes | 2 x 5 um / 1.005 um |
| Mirror mains | 1 x 5 um / 2.05 um |
| Second stage | 3 x 5 um / 2.05 um at 3.16 uA, load 8 x 5 um / 7.99 um |
| Cascode branches | 1 uA before the fold's draw (its lower bound) |
| Compensation | Cc 9.56 pF at tt as 6 plates of 28.08 um, Rz 19.70 kOhm at tt as 40.71 um of body (1.31 / gm7) |

| Figure, worst corner | First cut | Searched |
|---|---|---|
| supply current, most (uA) | 15.25 | 15.67 |
| phase margin, least (deg) | 60.2 | 57.3 |
| gain margin, least (dB) | 4.15 | 9.04 |
| DC gain, least (dB) | 100.4 | 100.6 |
| offset sigma, most (mV) | 0.786 | 0.711 |
| thermal noise, most (nV/rtHz) | 40.4 | 32.3 |
| gate area (um2) | 3796 | 3947 |

The pair's current takes the noise from 40.4 to 32.3 nV/rtHz, within 2 % of its row, and the
supply current rises by 0.4 uA against the first cut, which already ran the cascodes at 1.25 uA for
the fold's draw. The gain margin with 0.5 pF at the cold corners was the new row's worst case: the
first cut gave 4.15 dB at fs_cold, and the searched Cc and Rz give 9.04 dB at ss_cold in the model.

Three attempts with the passives at their corner values are recorded, all from `padim size` on
2026-12-20, and each continuous search met the rows below before the rounding to whole fingers:

| Attempt | Noise at ss_hot (nV/rtHz) | PM 3 pF at ff_hot (deg) | GM 0.5 pF at ss_cold (dB) | Supply, most (uA) |
|---|---|---|---|---|
| no guard band, 25 iterations to scipy's tolerance | 32.9 | 58.1 | 8.51 | 16.84 (misses its row) |
| guard band of 2 %, 60 iterations | 32.9 | 58.2 | 8.51 | 16.84 (misses its row) |
| guard band of 4 %, 60 iterations (the committed sizing) | 32.3 | 57.3 | 9.04 | 15.67 |

Each search ends near every guarded limit, and the rounding of the mirror families to whole
fingers moves the currents by up to 5 %, which takes the noise, the margin and the gain margin past
their rows again. The misses stand in `signoff/pending` with these figures.

## Predictions against ngspice

`padim verify sizing/core.toml` writes the sized op-amp as a subcircuit (the bias network with
a 1 uA IBIAS source from VDD, Cc and Rz as the kit's MiM and `res_high_po_0p69` devices of their
drawn sizes, and a 0.25 uA sink from each folding node for the correction pair's draw) and
simulates it with the kit's models, each corner with its own resistor and capacitor sections:

| Run | Deck | Figures |
|---|---|---|
| `corner_*` | `op`, then the loop closed at DC through 1 GH from OUT to INN and driven at INN through 1 F, with the INN of a replica op-amp (on its own supply) on OUT in place of the INN that the source now drives, an AC run at each load, and `.noise` | supply current, VDS - VDSAT of every device, gm1, DC gain and first-stage gain at 0.01 Hz, gain-bandwidth as the loop gain times frequency at 20 kHz, unity-gain frequency, phase margin and gain margin, input noise at 50 kHz |
| `samples_*` | 200 unity-gain followers at tt with the kit's mismatch, 20 to a deck, each its own instance with its own IBIAS source | offset sigma |
| `terms` | four followers without mismatch, three of them with 1 mV in series with the gate of M1B, M3B or M6B | each group's offset term alone |

The 200 samples are spread over ten decks of 20, each with its own fixed seed, because ngspice's
set-up time grows with the square of the number of instances. Every prediction is made again from
the sizes with the current code and tables, not read from the sizing file. `doc/core_verify.md`
is the comparison of `padim verify sizing/core.toml --report doc/core_verify.md` on 2026-12-20 on
the searched sizing (25 s on four cores with `--workers 4`).

All 92 predictions lie within 25 % and 87 within 10 %. The offset sigma over 200 samples is
0.661 mV against 0.689 mV predicted, and each group's term alone lies within 1 % of gm/gm1. GBW
lies within 0.2 % of the simulation at every corner, the DC gain within 1.1 % and the phase margin
within 3 degrees. The model reads the gain margin 0.3 to 1.6 dB below ngspice, most at the cold
corners with 0.5 pF (9.04 dB against 10.58 dB at ss_cold), where the loop stays near unity over a
wide band; the phase margin with 0.5 pF there reads 2.4 to 2.9 degrees high. The gain margin row is
met in ngspice at every corner and load.

Each miss of the band or of a spec row stands in `signoff/pending` as a `padim:verify:core:` row,
and `make verify-check` fails where a miss has no row or a row has no miss. The thermal noise at
ss_hot (32.90 nV/rtHz) and ff_hot (32.68) and the phase margin with 3 pF at ff_hot (56.3 degrees
against the search's 60; the locked row is 52) miss their rows, not their predictions.

## Time

One evaluation of the model at seven corners takes about 0.1 s once the tables are open; opening
the 28 tables takes about 12 s. The search of the drawn sizes made 60 SLSQP iterations and 1216
evaluations of all seven corners, and `padim size` took 128 s on two cores (`taskset -c 0,1 padim
size specs/core.toml`, 2026-12-20, with other runs on other cores). With the search off, `padim
size specs/core.toml` took 16 s on the EPYC (2026-12-21). The time of each CI step is in the page
"CI budget" of this folder.
