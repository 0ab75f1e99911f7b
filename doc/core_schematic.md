# Core schematic

The core of the amplifier (`netlist/core.spice`) is the op-amp that padim sized, written by
`padim netlist sizing/core.toml` as `core_opamp`, between the input chopper CH1 and the output
chopper CH2, with the inverters that make the complements of PH1 and PH2, and the ripple-reduction
loop (`rrl`, `doc/rrl.md`).

| Port | Description |
|---|---|
| INP, INN | inputs; INP is the bridge side, INN the feedback node |
| OUT | output of the second stage |
| IBIAS | 1 uA reference current, sourced from VDD by the testbench |
| PH1, PH2 | non-overlapping phases of CH1 |
| PM1, PM2 | overlapping phases of CH2 |
| RRL_EN | high runs the ripple-reduction loop (`netlist/rrl.spice`, `doc/rrl.md`); low resets it |
| VDD, VSS | supply and ground |

## Choppers

CH1 is the drawn `input_chopper` cell. On PH1 it passes INP to the gate of M1B and INN to the gate
of M1A, and on PH2 it swaps them. CH2 sits at the first-stage outputs A and B, the drains of both
cascodes. `core_opamp` brings out the mirror gates (MG) and the gate of the second stage with Rz
(SG) as ports of their own. On PM1, A drives MG, so that A is the mirror's diode node, and B drives
SG. On PM2 they swap. Every first-stage device therefore lies between CH1 and CH2, the cascodes
included. CH2 switches gates and the compensation only, so it carries no bias current.

| Part | Devices | Sizes |
|---|---|---|
| CH2 | four nfet switches (A to MG and B to SG on PM1, A to SG and B to MG on PM2) | 2 fingers of 5 um / 0.35 um each |
| Phase inverters | PH1 to PH1B and PH2 to PH2B | nfet 1 um / 0.5 um, pfet 2 um / 1 um |

The sizes are in `sizing/provisional.toml`. The switches' sources sit at 0.40 to 0.55 V, the
mirror's VGS, with the body on VSS. The lookup tables hold VSB up to 0.4 V only, so CH2 was sized
from direct ngspice runs of one finger at every corner with its own resistor and capacitor
sections (2026-12-20). One finger of 5 um / 0.35 um gave 2.2 kOhm at tt and 17.9 kOhm at ss -40 C
and 31.4 kOhm at fs -40 C, where the source sits at 0.54 and 0.55 V; at 0.15 um the same finger
gave 79 and 147 kOhm there. A switch carries the current of the Miller capacitor in series with
Rz, and its junctions load the mirror's diode node. Ten fingers kept the switch below a fifth of
Rz at every corner, but left 51.2 degrees of phase margin at ff_hot with 3 pF, below the locked
52 degrees, because of the mirror pole. Four fingers (4.5 kOhm at ss -40 C, 7.9 kOhm at
fs -40 C) left 53.8 degrees there without the RRL. The RRL's sense capacitor (0.40 pF from OUT
into a virtual ground) and its draw from the folding nodes then took the margin to 51.7 degrees,
so CH2 went down to two fingers (9.0 kOhm at ss -40 C, 15.7 kOhm at fs -40 C), which gives back
about one degree at ff_hot with 3 pF and raises the gain margin at every corner that was run
(ff_hot, ss_cold and fs_cold, with the padim sections).

The inverters' pfets are 1 um long, because an off pfet of 0.35 um leaks about 0.7 uA per um at
ff 125 C.

## Chopping of the first stage

`tests/test_core.py` puts 1 mV in series with the gate of one device of each first-stage group in
a copy of `core_opamp`, and reads the offset of `core_dc` with the chopper held in each phase. At
tt the offset moves by equal and opposite amounts in the two phases, so chopping removes it:

| Device | Phase 1 (uV) | Phase 2 (uV) | Mean of both (uV) |
|---|---|---|---|
| M1B, input pair | +1000.0 | -1000.0 | +0.005 |
| M3B, top source | +449.2 | -448.8 | +0.22 |
| M4B, PMOS cascode | +17.17 | -17.16 | +0.004 |
| M5B, NMOS cascode | +3.62 | -3.62 | +0.001 |
| M6B, mirror main | +210.4 | -210.2 | +0.09 |
| M7, second stage, 10 mV | -2.11 | -2.11 | -2.11 |

The second stage lies after CH2 and keeps its sign, divided by the first stage's gain. This covers
finding 1 of the design review on the schematic.

## Benches

`benches/core_ac.sp` and `benches/core_dc.sp` hold the chopper in phase 1 (PH1 and PM1 high), with
RRL_EN low and 500 kOhm to VDD/2 on OUT. `core_ac` breaks the loop at INN with 1 GH and 1 F and
puts the INN of a replica core on OUT, and prints the DC gain, the phase margin and the gain margin
of the loop gain -v(out) / v(inn). `core_dc` prints the offset of the unity-gain follower.
`tests/test_core.py` reads the same AC run again through `padim.verify.loop_figures`, which agrees
within 0.01 dB and 0.01 degree at both loads, and holds `core_dc` to a planted 1 mV of both signs
within 0.1 %.

`signoff run signoff/chopper_ia.toml` (2026-12-21) simulated these figures on the schematic with
the RRL reset and CH2 at two fingers. The layout of the core does not exist yet, so the rows stand
in `signoff/pending` with that reason.

| Row | Limit | Worst on the schematic |
|---|---|---|
| `core_gain` | at least 64 dB | 100.5 dB at ff_hot |
| `phase_margin` | at least 52 degrees | 52.5 degrees at ff_hot with 3 pF |
| `core_offset` | within +/- 3 mV | 4.7 uV at ss_cold |
| `core_offset_mc` | mean +/- 3 sigma within +/- 3 mV | -2.27 to +2.08 mV, sigma 0.725 mV over 40 samples |
| gain margin (printed, no row yet) | | 13.1 dB at ss_cold with 0.5 pF |

## Against the op-amp alone

`doc/core_schematic.py` runs `core_ac` at every corner on four variants of the core: the op-amp
alone, with CH1 and the inverters, with CH2, and the whole core with the RRL. A part left out is a
1 mOhm resistor, and in the first three variants the RRL is two ideal sinks of 0.25 uA at FA and FB,
the draw that the sizing holds. The table below is its output of 2026-12-21
(`python doc/core_schematic.py --workers 8`) with CH2 at two fingers. It loads each corner's
sections through padim, so its figures can differ from those of `signoff sim` by up to 0.6 degrees,
because signoff starts ngspice with settings of its own.

| Corner | Load | Figure | Op-amp alone | With CH1 and the inverters | With CH2 | Core with the RRL |
|---|---|---|---|---|---|---|
| tt | 0.5pF | DC gain (dB) | 102.58 | 102.58 | 102.57 | 102.43 |
| tt | 0.5pF | phase margin (deg) | 91.84 | 89.45 | 90.70 | 85.59 |
| tt | 0.5pF | gain margin (dB) | 15.32 | 15.82 | 15.38 | 17.14 |
| tt | 3pF | phase margin (deg) | 75.08 | 73.35 | 74.02 | 70.68 |
| tt | 3pF | gain margin (dB) | 20.67 | 20.54 | 20.22 | 20.84 |
| ss_cold | 0.5pF | DC gain (dB) | 103.21 | 103.21 | 103.20 | 103.05 |
| ss_cold | 0.5pF | phase margin (deg) | 111.00 | 94.15 | 109.32 | 92.38 |
| ss_cold | 0.5pF | gain margin (dB) | 10.58 | 13.48 | 10.49 | 13.24 |
| ss_cold | 3pF | phase margin (deg) | 91.65 | 78.09 | 90.27 | 77.06 |
| ss_cold | 3pF | gain margin (dB) | 16.46 | 15.13 | 15.98 | 14.62 |
| ss_hot | 0.5pF | DC gain (dB) | 100.98 | 100.98 | 100.97 | 100.84 |
| ss_hot | 0.5pF | phase margin (deg) | 93.59 | 91.62 | 92.59 | 87.84 |
| ss_hot | 0.5pF | gain margin (dB) | 16.05 | 16.65 | 16.17 | 18.28 |
| ss_hot | 3pF | phase margin (deg) | 78.56 | 77.06 | 77.60 | 74.25 |
| ss_hot | 3pF | gain margin (dB) | 21.51 | 21.58 | 21.09 | 22.04 |
| ff_cold | 0.5pF | DC gain (dB) | 103.07 | 103.07 | 103.07 | 102.93 |
| ff_cold | 0.5pF | phase margin (deg) | 85.99 | 83.26 | 84.74 | 79.50 |
| ff_cold | 0.5pF | gain margin (dB) | 15.37 | 15.81 | 15.37 | 16.88 |
| ff_cold | 3pF | phase margin (deg) | 68.35 | 66.45 | 67.20 | 63.96 |
| ff_cold | 3pF | gain margin (dB) | 20.42 | 20.14 | 19.89 | 20.27 |
| ff_hot | 0.5pF | DC gain (dB) | 100.65 | 100.64 | 100.64 | 100.52 |
| ff_hot | 0.5pF | phase margin (deg) | 71.31 | 69.19 | 70.23 | 65.78 |
| ff_hot | 0.5pF | gain margin (dB) | 16.59 | 16.50 | 16.12 | 16.18 |
| ff_hot | 3pF | phase margin (deg) | 56.27 | 54.89 | 55.25 | 52.52 |
| ff_hot | 3pF | gain margin (dB) | 16.52 | 16.37 | 15.73 | 15.73 |
| sf_cold | 0.5pF | DC gain (dB) | 103.52 | 103.52 | 103.51 | 103.36 |
| sf_cold | 0.5pF | phase margin (deg) | 97.61 | 93.28 | 96.14 | 89.73 |
| sf_cold | 0.5pF | gain margin (dB) | 13.53 | 13.86 | 13.84 | 14.60 |
| sf_cold | 3pF | phase margin (deg) | 79.37 | 76.06 | 78.05 | 73.79 |
| sf_cold | 3pF | gain margin (dB) | 18.79 | 17.82 | 18.55 | 17.85 |
| fs_cold | 0.5pF | DC gain (dB) | 102.44 | 102.44 | 102.43 | 102.28 |
| fs_cold | 0.5pF | phase margin (deg) | 101.75 | 98.81 | 100.27 | 94.29 |
| fs_cold | 0.5pF | gain margin (dB) | 12.08 | 12.71 | 11.65 | 13.60 |
| fs_cold | 3pF | phase margin (deg) | 82.96 | 81.00 | 81.65 | 78.01 |
| fs_cold | 3pF | gain margin (dB) | 17.99 | 17.92 | 17.22 | 17.90 |

Neither chopper moves the DC gain by more than 0.02 dB, and the RRL lowers it by 0.1 to 0.2 dB.
CH1 costs 1.4 to 4.8 degrees of phase margin at every corner but ss_cold, where it costs 13 to 17
degrees, because each of its gates is near 16 kOhm there in series with the input pair's gates in
the feedback path. The same resistance raises the gain margin with 0.5 pF at ss_cold from 10.6 to
13.5 dB. CH2 of two fingers costs about one degree, from its junctions on the mirror's diode node.
The RRL costs 2 to 5 degrees more, most of it from Cs on OUT, and leaves 52.5 degrees at ff_hot
with 3 pF, where the margin is least.

padim's prediction of the op-amp alone, with `fold_draw` set to 0 (as the schematic stood before
the RRL was built), gives DC gains within 0.2 dB of the op-amp alone above, and phase
margins 0.9 to 2.6 degrees higher, as in `doc/core_verify.md`. padim's model does not hold CH1,
CH2 or the inverters, so the core's figures lie below its prediction by the amounts in the table.
With the RRL's draw of 0.25 uA from each folding node, which the committed sizing holds, the model
gives 0.6 degrees less at ff_hot with 3 pF.

The offset sigma of the schematic at tt was 0.758 mV over 40 samples before the RRL was built,
against 0.752 mV that padim predicts for the op-amp alone without the draw. With the RRL (reset)
and its draw it is 0.725 mV, against 0.689 mV for the op-amp with the draw and 0.695 mV with the
correction pair's term (`sizing/rrl.toml`). The choppers are held in one phase and add no mismatch
of their own to this figure.
