# Core op-amp sizing

The core of the chopper amplifier is a two-stage folded-cascode op-amp. padim models it from the
lookup tables at every corner and writes its sizes and predictions to `sizing/core.toml`:

    padim size specs/core.toml      # or `make sizing`; prints the search and one table a corner

`specs/core.toml` holds the rows that one core must meet at 1.2 V and the first cut's starting
point. `padim size` makes the first cut, lets scipy search from it for the least supply current
that meets the rows at all seven corners, rounds the result to whole fingers and writes it. CI
runs `make sizing-check`, which regenerates the sizing into `build/sizing/` and compares it with
the committed file.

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

Miller compensation runs from B to OUT through Rz in series with Cc. The input chopper, the output
chopper and the ripple-reduction loop are not part of this model; they hold the core in one phase
with the RRL off, as `core_ac` and `core_dc` do. Every bulk is at its rail.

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
| Phase margin | crossover of the loop gain from the node equations of the whole op-amp (`padim/smallsignal.py`): INN driven, every device with gm, gds, gmb, its intrinsic charge derivatives between gate, drain and source, its overlaps and its junctions from the tables at its own bias, Rz and Cc from B to OUT, and OUT loaded by rload, the load and the gate of a replica's M1A (its CGG less half its CGS, because its source follows half the input), as the bench breaks the loop |
| Offset sigma | pair, top sources and mirror mains, each from the Pelgrom fit at the corner's temperature and the group's gm/ID, referred by gm/gm1; the mirror mains by gm/(s gm1), because their current reaches node B without passing the folding node |
| Thermal noise | the same three pairs of devices, each density per ampere read at the same gm/ID on the tables' noise grid, referred as the offset is |
| Supply current | both top sources, the second-stage load, the three bias branches and IBIAS |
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
its fingers. Rz is 1.5 / gm7 at the sizing corner, rounded to three digits.

| Branch | Current | Sizes |
|---|---|---|
| Input pair | 3 uA a device | 48 fingers of 5 um / 1 um a device, as drawn |
| Tail | 6 uA (5.79 uA at tt) | 30 fingers of 5 um / 8 um, from 5 at 1 uA |
| Top sources | 4 uA a side | 10 fingers of 5 um / 8 um |
| Cascode branches | 1 uA a side (1.12 uA at tt) | PMOS 7 x 5 um / 3 um, NMOS 3 x 5 um / 2 um, mains 2 x 5 um / 4 um |
| Second stage | 3.5 uA | 7 x 5 um / 4 um, load 9 x 5 um / 8 um |
| Bias branches | 0.4 uA each | VBN diode 1 um / 8 um, VBP diode 1 um / 8 um |
| Compensation | | Cc 8 pF, Rz 20.2 kOhm |

## Search

`padim size` minimises the supply current at the sizing corner with scipy's SLSQP
(`padim/search.py`), subject to every row at all seven corners. Its fourteen variables are the
current densities ID/W at tt of seven groups (the tail, the top sources and the NMOS mirror each
for their mirror family, the two cascodes and the two cascode-bias diodes), the L of the top
sources, both cascodes and the mirror, the cascode and second-stage branch currents and Cc. The
pair stays as drawn at its budgeted 3 uA, the bias branches at 0.4 uA, and Rz at 1.5 / gm7 at tt.

| Variable | Bound |
|---|---|
| current density | the ID/W range that every corner's table reaches between a \|VGS\| of 0.05 and 1.1 V at the group's L range, so that gm/ID at each corner follows from the lookup (finding R2) |
| L | the kit's model bin of the first cut's L, because the binned models jump at the bin edges: top 4.005 to 8 um, PMOS cascode 2.005 to 4 um, NMOS cascode 1.005 to 2 um, mirror 2.005 to 4 um |
| i_cascode | 1 to 4 uA; the RRL's correction of up to 450 nA passes through it |
| i_stage2 | 1 to 12 uA |
| Cc | 2 to 20 pF |
| every variable | within a factor of two of the first cut (`[search] reach`, 2 unless the spec sets it) |

The factor of two keeps the search where every corner has a bias. With a factor of four the search
stepped into designs without a bias at tt, where every gradient is zero, and ended there.
Variables are searched as logarithms; gradients are forward differences of 0.1 %, their columns
shared among worker processes, each point's node voltages started from those of the point the
differences start at. Every number that SLSQP sees is rounded to eight significant digits, and
numpy's linear algebra runs on one thread, so two runs, with any number of workers, give the same
sizing: runs with one, two and eight workers wrote identical files on this machine, and the run of
`make sizing-check` in CI on a fresh clone equalled the committed file.

A row that the first cut meets is a hard constraint at every corner. A row that it misses (here the
noise at ss_hot) gets an elastic slack, one for all corners, weighed at ten times its shortfall as
a share of its limit against the supply current as a share of the first cut's; 1 % of the noise
limit is thus worth 10 % of the current. The headroom row is held at each device, not only at the
least one, because the least switches between devices. Inside the search a device below VDSAT
keeps its figures and misses the headroom row, and a corner without a bias misses every row by its
whole limit. The search prints its progress (iteration, supply current, worst row and corner) and
scipy's status and message at its end, and it names each row that no design within its bounds
meets, with its best value.

After the search, W is rounded to whole fingers (each family's reference to the count nearest
its ideal one at which every member rounds within 5 % of its current, as in the first cut), L to
the 5 nm grid and Cc to 0.01 pF, and the rounded design is evaluated again. Where the rounding
breaks a row that the search met, one group's reference gains or loses a finger, the move that
leaves the least shortfall first, until no such row misses.

## Predictions

From `padim size specs/core.toml` on 2026-12-20 with the tables of `make tables-ci` (the run that
wrote the committed `sizing/core.toml`): 22 iterations, 335 evaluations of all seven corners, scipy
status 0. Every row is met at every corner except the thermal noise at the two hot corners.

| Corner | DC gain (dB) | A1 (dB) | PM 0.5 pF (deg) | PM 3 pF (deg) | GBW (MHz) | Offset sigma (mV) | Noise (nV/rtHz) | Supply (uA) | Slack (mV) | gm1 (uS) | Tail slack (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 99.2 | 74.1 | 98.3 | 77.0 | 1.31 | 0.720 | 30.1 | 12.2 | 99 | 80.0 | 152 |
| ss_cold | 99.5 | 73.8 | 71.9 | 78.2 | 1.53 | 0.701 | 23.8 | 11.6 | 89 | 93.2 | 93 |
| ss_hot | 97.2 | 73.5 | 82.1 | 62.9 | 1.04 | 0.728 | 40.4 | 12.3 | 113 | 63.5 | 191 |
| ff_cold | 99.3 | 73.2 | 60.4 | 78.0 | 1.56 | 0.707 | 23.7 | 12.1 | 82 | 95.2 | 130 |
| ff_hot | 95.6 | 71.8 | 84.5 | 65.1 | 1.05 | 0.735 | 40.0 | 12.6 | 82 | 64.3 | 229 |
| sf_cold | 99.5 | 73.8 | 71.2 | 77.5 | 1.56 | 0.684 | 23.3 | 11.6 | 88 | 95.3 | 137 |
| fs_cold | 99.3 | 73.3 | 60.7 | 78.7 | 1.53 | 0.726 | 24.1 | 12.1 | 83 | 92.8 | 86 |
| Row | at least 90 | at least 70 | at least 60 | at least 60 | at least 1 | at most 0.8 | at most 31.8 | at most 16 | at least 50 | | |

| Branch | First cut | Searched |
|---|---|---|
| Tail | 30 x 5 um / 8 um | 30 x 5 um / 8 um (the search's density rounds back to the reference's five fingers) |
| Top sources | 10 x 5 um / 8 um at 4 uA | 20 x 5 um / 7.99 um at 4 uA |
| PMOS cascodes | 7 x 5 um / 3 um | 14 x 5 um / 2.54 um |
| NMOS cascodes | 3 x 5 um / 2 um | 3 x 5 um / 1.63 um |
| Mirror mains | 2 x 5 um / 4 um | 4 x 5 um / 2.005 um |
| Second stage | 7 x 5 um / 4 um at 3.5 uA, load 9 x 5 um / 8 um | 7 x 5 um / 2.005 um at 1.76 uA, load 9 x 5 um / 7.99 um |
| Cascode branches | 1 uA | 1 uA (its lower bound) |
| Compensation | Cc 8 pF, Rz 20.2 kOhm | Cc 8.58 pF, Rz 33.6 kOhm |

| Figure, worst corner | First cut | Searched |
|---|---|---|
| supply current, most (uA) | 14.42 | 12.62 |
| phase margin, least (deg) | 64.3 | 60.4 |
| DC gain, least (dB) | 103.4 | 95.6 |
| offset sigma, most (mV) | 0.709 | 0.735 |
| thermal noise, most (nV/rtHz) | 39.9 | 40.4 |
| gate area (um2) | 3786 | 4736 |

The search buys 1.8 uA (12 %) with the margins that the first cut held above its rows: the second
stage runs at half its current, and the phase margin, the gain and the offset move toward their
rows. It does not lower the noise: the pair alone gives about 29.6 nV/rtHz at ss_hot at its
budgeted 3 uA, because its gm/ID falls to about 21 at 125 C and the kit's thermal noise in weak
inversion is close to twice the shot noise, and the top sources and mirror mains add about 20 and
19 nV/rtHz. Lowering those terms costs headroom or current that the weight of ten does not pay
for, and the searched noise is 1.4 % above the first cut's. The noise rows stand in
`signoff/pending`; the architecture expects this stretch miss at ff_hot.

Three attempts at the noise row are recorded, all from `padim size` on 2026-12-20:

| Attempt | Noise at ss_hot (nV/rtHz) | Supply, most (uA) |
|---|---|---|
| first cut | 39.9 | 14.42 |
| search, shortfall weighed at 10 (the committed sizing) | 38.3 before rounding, 40.4 after | 12.62 |
| search, shortfall weighed at 100 (the spec with `[search] penalty = 100.0`, not committed) | 38.3 before rounding, 39.8 after | 13.09 |

With ten times the weight the search ends at the same 38.3 nV/rtHz, so no design within its
bounds comes nearer to the 31.8 row; the rounding to whole fingers, which holds only the rows that
the search met, moves the noise up by 1.5 to 2 nV/rtHz.

## Predictions against ngspice

`padim verify sizing/core.toml` writes the sized op-amp as a subcircuit (the bias network with
a 1 uA IBIAS source from VDD, Cc and Rz as ideal elements) and simulates it with the kit's models:

| Run | Deck | Figures |
|---|---|---|
| `corner_*` | `op`, then the loop closed at DC through 1 GH from OUT to INN and driven at INN through 1 F, with the INN of a replica op-amp (on its own supply) on OUT in place of the INN that the source now drives, an AC run at each load, and `.noise` | supply current, VDS - VDSAT of every device, gm1, DC gain and first-stage gain at 0.01 Hz, gain-bandwidth as the loop gain times frequency at 20 kHz, unity-gain frequency and phase margin, input noise at 50 kHz |
| `samples_*` | 200 unity-gain followers at tt with the kit's mismatch, 20 to a deck, each its own instance with its own IBIAS source | offset sigma |
| `terms` | four followers without mismatch, three of them with 1 mV in series with the gate of M1B, M3B or M6B | each group's offset term alone |

The 200 samples are spread over ten decks of 20, each with its own fixed seed, because ngspice's
set-up time grows with the square of the number of instances and one deck of 4000 devices would
take about nine minutes. Every prediction is made again from the sizes with the current code and
tables, not read from the sizing file. `doc/core_verify.md` is the comparison of
`padim verify sizing/core.toml --report doc/core_verify.md` on 2026-12-20 on the searched sizing
(146 s on two cores with `taskset -c 4,5 ... --workers 2`).

All 78 predictions lie within 25 % and 73 within 10 %. The offset sigma over 200 samples is
0.737 mV against 0.720 mV predicted, and each group's term alone lies within 1.4 % of gm/gm1
(pair 1.000, top sources 0.6091 against 0.6111, mirror mains 0.3642 against 0.3693). GBW lies
within 0.3 % of the simulation at every corner. The phase margin with 3 pF lies within 0.8 degrees
of ngspice, and with 0.5 pF at tt and the hot corners within 1.8 degrees. At the cold corners with
0.5 pF, where the loop crosses near 5 MHz, the model reads the margin 0.4 to 6.4 degrees low and
the unity-gain frequency 10 to 11 % high: the least predicted margin, 60.4 degrees at ff_cold,
simulates at 66.8. The first cut's comparison, with the model of poles and zeros, had the margin 2
to 5 degrees high and the unity-gain frequency at the cold corners 13 to 19 % low. The tests check
the loop break against voltage and current injection together, which agree with it within 0.1
degree.

Each miss of the band or of a spec row stands in `signoff/pending` as a `padim:verify:core:` row,
and `make verify-check` fails where a miss has no row or a row has no miss. Only the thermal noise
at ss_hot and ff_hot misses, against its row and not against its prediction.

## Time

One evaluation of the model at seven corners takes 0.48 s once the tables are open; opening the
28 tables takes about 29 s. The search of the committed sizing made 22 SLSQP iterations and 335
evaluations of all seven corners (15 a gradient), and took 156 s with one worker on one core
(`taskset -c 4 padim size specs/core.toml --workers 1`), 102 s with two workers on two cores
(`taskset -c 5,6 ... --workers 2`) and 66 s with four workers on eight cores; the rounding and the
printout add a few seconds. These times are from runs on this machine on 2026-12-20 with other
work running.

A fresh clone of main at commit 0935b67 (the search) ran `.ci/run` in 2600 s on two cores
(`env HOME= taskset -c 6,7 bash .ci/run`, with other runs on the other cores). The steps that the
sizing tool adds took:

| Step | Time on two cores | What it runs |
|---|---|---|
| test | 1209 s | `make tables-ci` (28 tables: seven corners, both devices, 1 and 5 um) and every test (pytest 686 s) |
| pelgrom | 259 s | `make pelgrom-check`: 36 runs and the comparison with `sizing/pelgrom.toml` |
| sizing | 127 s | `make sizing-check`: `padim size specs/core.toml` (the search included) and the comparison with `sizing/core.toml`, which it equalled |
| verify | 136 s | `make verify-check`: 18 runs and the comparison with `signoff/pending` |
