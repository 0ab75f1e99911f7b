# NMOS-input class-AB op-amp at 1.2 V

The second proof of release 1 is the NMOS-input class-AB op-amp of High Temperature Electronics
Design for Aero Engine Controls and Health Monitoring, section 4.1.3 (its Figure 4.4 and Table
4.4), redesigned for 1.2 V on nfet_01v8_lvt and pfet_01v8_lvt. padim models it from the lookup
tables at every corner, sizes it and compares its predictions with ngspice:

    padim size specs/classab.toml          # or `make sizing-classab`; writes sizing/classab.toml
    padim verify sizing/classab.toml       # or `make verify-classab`; the table in doc/classab_verify.md
    padim floors specs/classab.toml        # or `make floors`; the floors with runs of the stage alone

`padim size` prints the supply floors of the output stage for each variant of the spec before it
makes the first cut, then searches, rounds to whole fingers and writes the sizing. CI runs
`make verify-classab`, which simulates the committed sizing at every corner and fails when a
miss has no row in `signoff/pending`. CI does not rebuild the class-AB sizing: the rebuild took
7.5 minutes on four cores, and CI already uses about 47 of its 60 minutes on two. `make
sizing-classab-check` rebuilds it and compares, and `tests/test_classab.py` holds the committed
predictions at tt against the model.

## Circuit

| Device | Group | Drain | Gate | Source | Bulk | Role |
|---|---|---|---|---|---|---|
| M1A, M1B | pair | FA, FB | INN, INP | TAIL | VSS | NMOS input pair |
| MT | tail | TAIL | IBIAS | VSS | VSS | tail source |
| M3A, M3B | top | FA, FB | PB | VDD | VDD | PMOS current sources at the folding nodes |
| M4A, M4B | pcas | A, XP | VBP | FA, FB | VDD | PMOS cascodes; XP is the gate of the output pfet |
| M5A, M5B | ncas | A, YN | VBN | XA, XB | VSS | NMOS cascodes; YN is the gate of the output nfet |
| M6A, M6B | mirror | XA, XB | A | VSS | VSS | mirror mains, A the diode node |
| MCP | control_p | YN | GP | XP | XP | class-AB control pfet, in a well of its own |
| MCN | control_n | XP | GN | YN | YN | class-AB control nfet, in a deep n-well of its own |
| MPO | out_p | OUT | XP | VDD | VDD | PMOS common-source output |
| MNO | out_n | OUT | YN | VSS | VSS | NMOS common-source output |
| MDP1, MDP2 | diode_p | D1, GP | D1, GP | VDD, D1 | VDD, D1 | the pfet diodes that hold GP |
| MSN | stack_n | GP | IBIAS | VSS | VSS | the nfet source of that stack |
| MDN1, MDN2 | diode_n | E1, GN | E1, GN | VSS, E1 | VSS, E1 | the nfet diodes that hold GN |
| MSP | stack_p | GN | PB | VDD | VDD | the pfet source of that stack |
| MB1 | bias_n | IBIAS | IBIAS | VSS | VSS | diode of the 5 uA reference |
| MB2, MB3 | bias_pn, bias_p | PB | IBIAS, PB | VSS, VDD | VSS, VDD | PB diode and the branch that feeds it |
| MB4, MB5, MB8 | vbn_src, vbn, vbn_low | VBN, VBN, VBNS | PB, VBN, VBN | VDD, VBNS, VSS | VDD, VSS, VSS | NMOS cascode bias |
| MB6, MB7, MB9 | vbp_sink, vbp, vbp_low | VBP, VBP, VBPS | IBIAS, VBP, VBP | VSS, VBPS, VDD | VSS, VDD, VDD | PMOS cascode bias |

The fold's B side drives both output gates. Its PMOS cascode feeds XP, its NMOS cascode draws from
YN, and the control devices MCP and MCN in parallel between XP and YN carry the cascode current
from one gate to the other. Their gates are held at VDD - VSG(MDP1) - VSG(MDP2) and at
VGS(MDN1) + VGS(MDN2), so the loop VSG(MPO) + VSG(MCP) = VSG(MDP1) + VSG(MDP2) (and its nfet image)
sets the quiescent current of the output devices. Each cascode gate comes from a two-device bias in
the manner of the book's simplified Sooch mirror: a diode (MB5, MB7) with a device of the same gate
in triode below it (MB8, MB9), so that the cascode's source sits near the triode device's VDS
above its rail. The book draws three devices there. Miller compensation runs through the
cascodes: Cc in series with Rz from OUT to FB and again from OUT to XB.

The control devices and the upper diode of each stack sit in wells of their own tied to their
sources, which keeps their body bias off; their bulks at the rails would bias them by 0.3 to 0.6 V,
past the 0.4 V that the tables hold. MB8 and MB9 work in triode by design, so the headroom row
leaves them out, in the model and in `padim verify` alike.

## How the model predicts a corner

At each corner the bias nodes are solved first, because no node of the signal path moves them:
the IBIAS diode, the PB diode, both cascode biases (the middle node found where the triode device,
at the gate that the diode needs, carries the current) and both diode stacks (the source's VDS
found where the two diodes and the source share the supply). The signal path is then solved in
sweeps until no node moves by more than 0.1 uV: the tail at its own VDS, the pair at the tail
voltage with its body effect, each folding node from VBP and its cascode's VSG, the mirror from
side A, and on side B the mirror's current through M5B, the control devices and M4B. XP is found
where the control devices carry that current, with YN at each XP where the output nfet carries the
output pfet's current less the load's, and FB where M4B carries it into XP. What M3B leaves at FB
is M1B's current, so the pair's split moves, half a step a sweep, until the fold's two sides agree,
as the loop's input offset makes them agree in the circuit (INN is solved with it). The quiescent
current therefore follows from the translinear loop at every corner, not from an input. Below the
tables' least |VDS| of 25 mV a device's current, gm and gmb are taken in proportion to |VDS|, with
gds = ID / |VDS|. A stack's source at the cold corners needs it, because the two diodes take
nearly all of its supply, and M4B at ff 125 C comes near it (39 mV in the committed sizing).

| Figure | Model |
|---|---|
| DC gain | the node equations of the whole op-amp at 1 mHz (`padim/smallsignal.py`), every device from the tables at its own bias, the control devices and the upper diodes with their bulk at their source |
| First-stage gain a1 | gm1 s / (1/Rup + k/Rdown), Rup and Rdown the fold's output resistances at XP and YN, s the share of the pair's current that the cascode takes, and k = gm(MCP)/gm(MCN), the ratio by which YN follows XP through the control devices |
| GBW | gm1 s / (2 pi 2 Cc): each capacitor feeds its cascode's source, so the two act in parallel |
| Phase margin, unity-gain frequency | crossover of the loop gain from the same node equations, INN driven, OUT loaded by rload, the load and a replica's M1A, as the bench breaks the loop |
| Quiescent current | the output pfet's current at the solved XP |
| Systematic offset | INN - INP at the solved split, printed only |
| Output current | the pair switched to one side: the other side's cascode current less the tail's is all that reaches the output gates, and the chain of devices that the mirror or the top source would drive harder (M6B, M5B, MCN for sourcing; M3B, M4B, MCP for sinking) sits in triode carrying it; the output device's current at the gate that this leaves, with the output at 0.9 V or 0.3 V |
| Offset sigma | pair, top sources and mirror mains from the Pelgrom fit at the corner's temperature and each group's gm/ID, referred by gm/gm1 (the mirror by gm/(s gm1)) |
| Supply current | both top sources, the output pfet, the PB branch, both cascode biases, both stacks and IBIAS |
| Slack | the least |VDS| - VDSAT of any device but MB8 and MB9 |

## Sizing

`specs/classab.toml` gives the first cut: the branch currents (1.5 uA a pair device, 2 uA a
cascode branch, 8 uA of quiescent current, 1 uA a diode stack, 0.5 uA each bias branch, 5 uA of
IBIAS), and each group's finger width, L and one of a density, a gm/ID or a finger count. The
output devices and the control devices start at 0.05 uA/um in weak inversion. The diodes of each
stack take the density at which their two VSG equal the output device's and the control device's
VSG at the design currents, so that the loop carries i_quiescent at tt.

The search (`padim/search.py`, as for the core) varies 13 values, each within a factor of four of
the first cut (`[search] reach = 4` in the spec): the L of both output devices within their model
bins, the densities of the top sources (with their mirror family), both cascodes, the mirror, both
control devices and both output devices, the cascode current, the quiescent current that the
diodes are sized for, and Cc. Rz is 1/(gm(MPO) + gm(MNO)) at tt. The pair stays at 16 fingers
and 1.5 uA.

The committed sizing is from `padim size specs/classab.toml --workers 4` on 2026-12-20 (with
`taskset -c 0-3`, 7 min 28 s in all): the floors of three variants took 56.4 s, one evaluation of
seven corners 2.43 s (22.9 s with the tables opened), the search 18 iterations and 256 evaluations
in 220.6 s, and the rounding to whole fingers the rest.

| Group | W / L (um) | Fingers | Group | W / L (um) | Fingers |
|---|---|---|---|---|---|
| pair | 5 / 1 | 16 | control_p | 5 / 0.5 | 2 |
| tail | 5 / 4 | 6 | control_n | 5 / 0.5 | 1 |
| top | 5 / 8 | 50 | out_p | 5 / 1 | 3 |
| pcas | 5 / 1 | 2 | out_n | 5 / 0.26 | 25 |
| ncas | 5 / 1 | 1 | diode_p, diode_n | 5 / 0.5 | 1, 3 |
| mirror | 5 / 8 | 2 | stack_n, stack_p | 5 / 4, 5 / 8 | 2, 20 |
| vbn, vbn_low | 1 / 4, 1 / 8 | 1, 1 | vbp, vbp_low | 1 / 4, 1 / 4 | 2, 2 |

Cc is 1.05 pF twice and Rz 9.14 kOhm twice; i_cascode is 1 uA and the diodes are sized for 3.0 uA
of quiescent current. The top sources sit at 0.025 uA/um so that their VDSAT leaves the PMOS
cascode room, which is most of the gate area. Against the first cut the search lowered the
worst-corner supply current from 32.2 uA to 18.9 uA and raised the least DC gain from 51.7 dB to
67.3 dB and the least phase margin from 56.5 to 58.3 degrees. The gate area grew from 1838 to
6453 um2. The rounding to whole fingers lost the 70 dB at ff_hot that the continuous search had
met, and its repair, one finger at a time, moved the PB family from 4 to 10 fingers before it gave
up. Three values ended on the edge of the box (the densities of the top sources, the PMOS cascodes
and the mirror), one at its own bound (i_cascode at 1 uA) and two at a bound of the tables or the
kit (the control pfet's density and the output pfet's L).

Every row is met at every corner except three. The headroom slack misses at ss_cold (-30.0 mV,
MSN), ss_hot (25.5 mV, M5B), ff_hot (-74.5 mV, M4B) and sf_cold (-43.6 mV, MSN), where the supply
floors (below) leave no room. At ff_hot the DC gain is 67.3 dB and the phase margin with 3 pF
58.3 degrees, short of the search's 70 dB and 60 degrees but inside the rows of 64 dB and 52
degrees. These stand in `signoff/pending` as `padim:size:classab:*`.

| Search | Least DC gain | Least phase margin | Least slack | Most supply | Gate area |
|---|---|---|---|---|---|
| first cut | 51.7 dB (ff_hot) | 56.5 deg | -158.6 mV | 32.2 uA | 1838 um2 |
| box of two (the default) | 59.1 dB (ff_hot) | 64.4 deg | -84.5 mV | 22.8 uA | 1384 um2 |
| box of four (committed) | 67.3 dB (ff_hot) | 58.3 deg | -74.5 mV | 18.9 uA | 6453 um2 |

The box of two is from the same command without `[search] reach` on 2026-12-20 (4 min 17 s with
four workers); its sizing is not committed. It ended with eight of its 13 values on the edge of the
box and left the gain at ff_hot below the 64 dB row.

## Predictions against ngspice

`padim verify sizing/classab.toml` runs each corner's op point, the loop broken at DC with 0 pF and
3 pF, and two more op-amps on supplies of their own with the input overdriven by 0.2 V and the
output held at 0.9 V (sourcing) and 0.3 V (sinking). It also runs 200 mismatch samples at tt and
the 1 mV shift of one gate of each offset group. The table is in `doc/classab_verify.md`, from
`padim verify sizing/classab.toml --workers 6` on 2026-12-20 (82.5 s on six cores with
`taskset -c 0-5`).

All 106 predictions lie within 10 % of ngspice. The DC gain agrees within 1.7 %, the phase margins
within 1.6 degrees, the unity-gain frequencies within 1.7 %, the quiescent current within 0.8 %,
the supply current within 0.1 %, both output currents within 0.8 % and the slack within 1.5 mV.
The offset sigma over 200 samples is 1.031 mV against 1.005 mV predicted, and each group's term
alone lies within 0.8 % of the model's. ngspice confirms the misses of the sizing: the slack at
ss_cold (-30.7 mV), ss_hot (26.0 mV), ff_hot (-74.3 mV) and sf_cold (-45.1 mV), 67.5 dB of gain
and 58.1 degrees of margin with 3 pF at ff_hot. It also gives 59.7 degrees with 3 pF at ss_cold,
where the model predicts 61.3, the largest error of the margins; the 52 degree row is met there.

Beside the table, each corner's op run gives a hand value of the DC gain (a1 times (gm(MPO) + k
gm(MNO)) / (gds(MPO) + gds(MNO)), with k = gm(MCP)/gm(MCN)) and of the GBW (gm1 s / (2 pi 2 Cc)).
They lie within 10 % of the simulated figures at every corner (the DC gain's hand value is 1.2 to
8.8 % low, the GBW's within 1.3 %). Three tests in `tests/test_classab.py` hold the tt run against hand
values from the tables (values printed in the CI log):

| Check | By hand | op run |
|---|---|---|
| Quiescent current from VSG(MPO) = VSG(MDP1) + VSG(MDP2) - VSG(MCP), each looked up at the run's current and VDS | 2.713 uA at VSG 0.4923 V | 2.720 uA at VSG 0.4923 V |
| Output current, the output device's table current at the bench's gate voltage | 169.5 uA sourced, 15079 uA sunk | 169.5 uA, 15087 uA |
| Supply current, the sum of the branches from VDD | 16.3897 uA | 16.3898 uA |

## Against the book

Table 4.4 of the book gives its op-amp's figures over its PVT corners at 5 V. The same figures of
this design at 1.2 V are from the ngspice runs of `padim verify` above (the least and the most of
the seven corners, and tt).

| Figure | Book, 5 V (min / nom / max) | This design, 1.2 V (least / tt / most) |
|---|---|---|
| Supply | 4.5 / 5 / 5.5 V | 1.2 V |
| Bias current | 30 / 55 / 70 uA | 5 uA |
| Temperature | -60 to 225 C | -40 to 125 C |
| Current consumption | 200 / 450 / 730 uA | 13.8 (ss_cold) / 16.4 / 18.9 (ff_hot) uA |
| Input voltage | 1.9 / 2.5 / 4.5 V | 0.6 V (common mode of the benches) |
| Load current | -100 to 100 uA | sourced at 0.9 V 120 (sf_cold) / 170 / 220 (fs_cold) uA; sunk at 0.3 V 10700 (ss_hot) / 15100 / 20200 (sf_cold) uA |
| Capacitive load | 0 / 1.5 / 3 pF | 0 and 3 pF |
| DC open-loop gain | 66 / 107 / 116 dB | 67.5 (ff_hot) / 94.3 / 95.7 (fs_cold) dB |
| Unity-gain bandwidth | 2 / 8.4 / 18 MHz | 2.14 (ff_hot) / 2.71 / 3.28 (ss_cold) MHz with 3 pF |
| Phase margin | 64 / 84.9 / 115 degrees | 58.1 (ff_hot, 3 pF) / 66.9 (3 pF) and 71.2 (0 pF) / 71.4 (ff_cold, 0 pF) degrees |
| Gain margin | 10.9 / 22.1 / 35 dB | not measured |
| Systematic offset | 0.35 / 0.5 / 9.4 mV | not measured; the offset sigma from mismatch is 1.03 mV at tt |

At a quarter of the book's supply the design runs on about a twenty-fifth of its current and keeps
a quarter to a third of its bandwidth, with 1.2 to 2.2 times the book's 100 uA of output current
sourced and far more sunk. Its gain and margin fall at ff_hot, where the output pfet's small VSG
puts the PMOS cascode in triode, and it keeps less than 50 mV of headroom at four corners, as the
supply floors below predict.

## Supply floors

`padim floors specs/classab.toml` (`padim/floors.py`) prints, for each variant of `[[floors]]` in
the spec, what three paths need at every corner from the tables, each device with VDSAT plus
50 mV of slack. `padim size` prints the same tables before its first cut, without the stage runs.

| Path | Needs |
|---|---|
| output | VGS of the output nfet + VSG of the output pfet + VDSAT of the class-AB control |
| stack_p | VSG of the output pfet + VSG of the control pfet (the two pfet diodes that hold its gate carry this sum) + VDSAT of the nfet source that feeds them |
| stack_n | the mirror image: VGS of the output nfet + VGS of the control nfet + VDSAT of the pfet source |
| fold_p | the top source and PMOS cascode above the output pfet's gate must fit inside its VSG; shown as 1.2 V plus their shortfall |
| fold_n | the mirror image for the bottom source and NMOS cascode below the output nfet's gate |

The quiescent current scales the four devices of the translinear loop together, so the window of
each corner is the range of the output pfet's density at which every path fits, and its lower end
is held above the output pfet's leakage at VSG = 0 (0.04 uA/um at ff 125 C for L = 0.5 um, 0.0053
uA/um for L = 1 um). Each cascode is looked up with its body bias.

For each corner that a variant leaves without a density, `padim floors` runs the output stage
alone in ngspice (`stage.sp` in `build/runs/floors/VARIANT_CORNER/`): every device is the kit's,
sized for 10 uA of quiescent current, 2 uA through each control device and 1 uA through each
stack, the references are ideal current sources, each cascode gate an ideal source at VDSAT of its
source plus 50 mV plus its own VGS, and an ideal servo holds the unloaded output at 0.6 V as the
op-amp's loop would. The run prints the quiescent current and every device below VDSAT + 50 mV.

The tables and runs are in `doc/classab_floors.md`, from
`padim floors specs/classab.toml --report doc/classab_floors.md` on 2026-12-20 (116.5 s on six
cores with `taskset -c 0-5`, for the window search over 101 densities at seven corners of three
variants and the seven stage runs).

The quiescent current follows from the translinear loop: VSG(MPO) = VSG(MDP1) + VSG(MDP2) -
VSG(MCP), each looked up at the current that the bias network sets in the stack and in the control
pfet, gives the output pfet's current. In the classic stage's direct runs this gives 14.70 uA at
tt against 14.72 uA in the `op` run, and 18.70 uA at ss_hot against 18.67 uA
(`tests/test_floors.py::test_quiescent_current_from_the_translinear_loop`, values printed in the
CI log). The design asked for 10 uA, and the weak-inversion rule that the output's density times
the control's equals the diodes' squared gives 9.9 uA at tt from the run's currents and fingers; the
lookups also hold each device at its own VDS (the output pfet at 0.6 V, the diodes at their VSG near
0.33 V), which the rule leaves out.

## Three variants

| Variant | What changes | Corners without a window | One density at every corner |
|---|---|---|---|
| classic | the book's stage at L = 0.5 um, every loop device at 0.05 uA/um | ss_cold (stack_p 1.219 V), sf_cold (stack_p 1.329 V) | no: ff_hot fits only near 2 uA/um (fold_p needs 1.514 V at 0.05 uA/um), fs_cold only up to 0.126 |
| long_stacks | control devices and stacks at L = 4 um and 0.005 uA/um, output pfet at L = 1 um against its leakage | sf_cold (stack_p 1.434 V, output 1.211 V) | no: ff_hot needs at least 0.446 uA/um, ss_cold allows at most 0.0126 |
| follows_vt | as long_stacks, with a quiescent density of its own at each corner | none | not asked; sf_cold fits only at or below 0.0035 uA/um and ff_hot only from 0.446 uA/um, a spread of more than 120 |

The pfet's VSG at a given density grows with L (at ss -40 C and 0.05 uA/um, 0.579 V at L = 0.5 um,
0.646 V at 1 um and 0.721 V at 4 um, read from the tables at |VDS| = 0.2 V), and a tenth of the
density at L = 4 um gives back only 0.117 V of that, so long_stacks needs more of stack_p at the
cold corners, not less (1.325 V against 1.219 V at ss_cold). The direct runs bear the floors
out where a path needs more than 1.2 V at the variant's densities: at sf_cold the stack's nfet
source MSN falls 10 mV (classic) and 33 mV (long_stacks) below VDSAT + 50 mV, and at ff_hot the
PMOS cascode MCASP falls 128 mV below it in the classic stage, where the output pfet's VSG is 14 mV.
At ss_cold the classic run keeps every slack, because the loop settles at 7.0 uA instead of 10,
which lowers the VSGs of the stack by as much as the floor was over.

The finding of the review (R1 in `doc/design_review.rst`) stands: with one quiescent density, no
variant gives every corner a window. A bias whose quiescent density follows VT by more than two
decades between sf_cold and ff_hot would open every corner on the floors alone; it is not designed.
The sized op-amp shows the same corners short of headroom in the model and in ngspice (ss_cold and
sf_cold at the stack's source MSN, ff_hot at the PMOS cascode M4B), and sf_cold, ss_cold and ff_hot
stand as listed misses in `signoff/pending` with the best floors above.

## What stays open

| Item | Why |
|---|---|
| Headroom at ss_cold, ss_hot, ff_hot and sf_cold | the supply floors of the classic stage at one quiescent density; the sized op-amp keeps -74.3 to 26.0 mV there in ngspice |
| DC gain and phase margin at ff_hot | 67.5 dB and 58.1 degrees in ngspice, inside the 64 dB and 52 degree rows but short of the search's 70 dB and 60 degrees, with M4B in triode |
| Phase margin at ss_cold | 59.7 degrees with 3 pF in ngspice against 61.3 predicted; the model's margin error is largest there |
| The search's box | three values end on the edge of the box of four; a wider box was not tried |
| A bias that follows VT | would open every corner on the floors (follows_vt), and is an architecture change that needs a design review first |
| Gain margin | `specs/classab.toml` now holds it to at least 10 dB at both loads, and `padim verify` measures it; the committed sizing predates the row and misses it at nine of the fourteen corner and load points in ngspice (4.90 dB at sf_cold without load capacitance, the least), and it is not sized again yet |
| Cc and Rz at their corner values | the class-AB model still holds both compensation branches as ideal values; the core's MiM and `res_high_po_0p69` devices at each corner's value are not in this model yet |
| Systematic offset of Table 4.4 | not measured by `padim verify` |
| The class-AB sizing rebuild | `make sizing-classab-check` is not a CI step, for time, and it was not run after the gain margin rows were added to the spec, whose search now holds them; the committed sizing was searched without them |

Each is a row of `signoff/pending` (`padim:floors:classab:*`, `padim:size:classab:*`,
`padim:verify:classab:*` and `padim:passives:classab`), except the last two, which are named here.

