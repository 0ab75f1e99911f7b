# NMOS-input class-AB op-amp at 1.2 V

The second proof of release 1 is the NMOS-input class-AB op-amp of High Temperature Electronics
Design for Aero Engine Controls and Health Monitoring, section 4.1.3 (its Figure 4.4 and Table
4.4), redesigned for 1.2 V. `specs/classab.toml` holds its rows; this page holds the first step, the
supply floors of its output stage. The sizing model, `padim size specs/classab.toml` and
`padim verify` of this op-amp are not built yet (`padim:sizing` and `padim:verify` in
`signoff/pending`).

## Specification

| Row | Limit | In the search |
|---|---|---|
| DC gain with 3 pF | at least 64 dB | 70 dB |
| Unity-gain bandwidth with 3 pF | at least 2 MHz | 2 MHz |
| Phase margin with 0 pF and 3 pF | at least 52 degrees | 60 degrees |
| Quiescent supply current | at most 30 uA | 30 uA |
| Output current, output at 0.3 V and 0.9 V | 100 uA sunk and sourced | 100 uA |
| Offset sigma | at most 2 mV | 2 mV |
| Headroom slack of every device | at least 50 mV | 50 mV |

at 1.2 V and at each of the seven corners (tt 27 C; ss, ff at -40 and 125 C; sf, fs at -40 C).

## Supply floors

`padim floors specs/classab.toml` (`padim/floors.py`) prints, for each variant of `[[floors]]` in
the spec, what three paths need at every corner from the tables, each device with VDSAT plus
50 mV of slack:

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
uA/um for L = 1 um). The control devices and the upper diode of each stack sit in wells of their own
tied to their sources (the nfets in a deep n-well), which keeps their body bias off; with their
bulks at the rails their body bias would reach 0.3 to 0.6 V, past the 0.4 V that the tables hold.
Each cascode is looked up with its body bias.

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
decades between sf_cold and ff_hot would open every corner on the floors alone; it is not designed
yet. Until a model of this op-amp is sized and verified, sf_cold, ss_cold and ff_hot stand as
listed misses in `signoff/pending` with the best floors above.

## Against the book

The book's op-amp runs at 5 V with 55 uA of bias and 450 uA of supply current, 107 dB of gain and
8.4 MHz of unity-gain bandwidth at its typical corner (Table 4.4). This design has no sized
figures yet to set beside them; the comparison belongs to the sizing step.
