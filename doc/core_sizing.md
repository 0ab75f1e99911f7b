# Core op-amp sizing

The core of the chopper amplifier is a two-stage folded-cascode op-amp. padim models it from the
lookup tables at every corner and writes its sizes and predictions to `sizing/core.toml`:

    padim size specs/core.toml      # or `make sizing`; prints one table a corner

`specs/core.toml` holds the rows that one core must meet at 1.2 V and the first cut's starting
point. CI runs `make sizing-check`, which regenerates the sizing into `build/sizing/` and compares
it with the committed file.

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
| Phase margin | crossover of the loop gain with the dominant and second-stage poles, the pole of Rz, the folding-node pole, the mirror pole with its zero at twice its frequency, and the nulling zero; the output carries the load, the gate of M1A (its CGG less half its CGS, because its source follows half the input) and the second stage's drains |
| Offset sigma | pair, top sources and mirror mains, each from the Pelgrom fit at the corner's temperature and the group's gm/ID, referred by gm/gm1; the mirror mains by gm/(s gm1), because their current reaches node B without passing the folding node |
| Thermal noise | the same three pairs of devices, each density per ampere read at the same gm/ID on the tables' noise grid, referred as the offset is |
| Supply current | both top sources, the second-stage load, the three bias branches and IBIAS |
| Slack | the least |VDS| - VDSAT of any device |

The tables hold no junction capacitance (the characterisation decks give no drain area), so the
capacitances at the folding nodes, node B and the output are the intrinsic ones. The noise leaves
out the cascodes, the tail and the bias network, whose noise is common to both sides or divided
by the cascode gain, and it holds no flicker noise.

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

## Predictions

From `padim size specs/core.toml` on 2026-12-20 with the tables of `make tables-ci`. Every row is
met at every corner except the thermal noise at the two hot corners.

| Corner | DC gain (dB) | A1 (dB) | PM 0.5 pF (deg) | PM 3 pF (deg) | GBW (MHz) | Offset sigma (mV) | Noise (nV/rtHz) | Supply (uA) | Slack (mV) | gm1 (uS) | Tail slack (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 105.6 | 76.4 | 89.8 | 74.2 | 1.43 | 0.689 | 29.5 | 13.9 | 73 | 79.9 | 152 |
| ss_cold | 106.3 | 76.5 | 96.0 | 79.2 | 1.67 | 0.683 | 23.3 | 13.3 | 70 | 93.1 | 93 |
| ss_hot | 104.3 | 76.2 | 80.7 | 66.8 | 1.14 | 0.709 | 39.9 | 14.1 | 88 | 63.5 | 191 |
| ff_cold | 105.8 | 75.7 | 97.3 | 80.5 | 1.71 | 0.675 | 23.0 | 13.8 | 61 | 95.1 | 130 |
| ff_hot | 103.4 | 75.1 | 82.0 | 68.1 | 1.15 | 0.704 | 39.5 | 14.4 | 76 | 64.3 | 228 |
| sf_cold | 106.4 | 76.6 | 95.8 | 78.8 | 1.70 | 0.673 | 22.8 | 13.3 | 69 | 95.2 | 137 |
| fs_cold | 105.6 | 75.5 | 97.5 | 80.8 | 1.67 | 0.686 | 23.5 | 13.8 | 63 | 92.8 | 85 |
| Row | at least 90 | at least 70 | at least 60 | at least 60 | at least 1 | at most 0.8 | at most 31.8 | at most 16 | at least 50 | | |

The noise row misses at ss_hot (39.9 nV/rtHz) and ff_hot (39.5 nV/rtHz) and stands in
`signoff/pending`. The input pair alone gives about 29 nV/rtHz there, because its gm/ID falls to
about 21 at 125 C and the kit's thermal noise in weak inversion is close to twice the shot noise;
the top sources and mirror mains add about 18 and 20 nV/rtHz. The pair's current is fixed at 3 uA by
the drawn pair and the supply budget, so the first cut does not meet the row at 125 C. The
architecture expects this stretch miss at ff_hot.

gm1 spreads from 63.5 uS (ss_hot) to 95.2 uS (sf_cold). Cc = 8 pF gives at least 1.14 MHz of GBW
at the smallest gm1, and the predicted phase margin stays at least 66.8 degrees (ss_hot, 3 pF).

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
`padim verify sizing/core.toml --report doc/core_verify.md` on 2026-12-20 (122 s on two cores with
`taskset -c 2,3 ... --workers 2`).

All 78 predictions lie within 25 % and 70 within 10 %. The offset sigma over 200 samples is
0.704 mV against 0.689 mV predicted, and each group's term alone lies within 1.1 % of gm/gm1
(pair 1.000, top sources 0.4920 against 0.4937, mirror mains 0.2977 against 0.3009). The
simulated gain-bandwidth product is 0.90 of gm1 / (2 pi Cc) at every corner, because the folding
node passes 93 % of the pair's current to the cascode and the second stage holds node B at
A2 / (1 + A2) of an ideal integrator. The model takes both terms, and its GBW lies within 0.4 % of
the simulation; `padim verify` also prints the same value from the op run's gm and gds. The
model's phase margin lies 2 to 5 degrees above the simulation (the least simulated margin is
63.8 degrees at ss_hot with 3 pF), and the unity-gain frequency at the cold corners lies 13 % to
19 % above the model's, where the nulling zero falls near the crossover. The tests check the loop break against voltage and current
injection together, which agree with it within 0.1 degree.

Each miss of the band or of a spec row stands in `signoff/pending` as a `padim:verify:core:` row,
and `make verify-check` fails where a miss has no row or a row has no miss. Only the thermal noise
at ss_hot and ff_hot misses, against its row and not against its prediction.

## Time

One evaluation at seven corners takes 0.41 s once the tables are open. The whole command takes
about 19 s, most of it to read the 24 tables that the core uses (about 14 s). These times are from
one run on this machine with other work running.

A fresh clone of main at commit a4216c6 ran `.ci/run` in 2199 s on two cores
(`env HOME= taskset -c 6,7 bash .ci/run`). The steps that the sizing tool adds took:

| Step | Time on two cores | What it runs |
|---|---|---|
| test | 951 s | `make tables-ci` (28 tables: seven corners, both devices, 1 and 5 um) and every test |
| pelgrom | 293 s | `make pelgrom-check`: 36 runs and the comparison with `sizing/pelgrom.toml` |
| sizing | 19 s | `make sizing-check`: `padim size specs/core.toml` and the comparison with `sizing/core.toml` |
| verify | 128 s | `make verify-check`: 18 runs and the comparison with `signoff/pending` |
