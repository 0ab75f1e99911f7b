# Core schematic

The core of the amplifier (`netlist/core.spice`) is the op-amp that padim sized, written by
`padim netlist sizing/core.toml` as `core_opamp`, between the input chopper CH1 and the output
chopper CH2, with the inverters that make the complements of PH1 and PH2.

| Port | Description |
|---|---|
| INP, INN | inputs; INP is the bridge side, INN the feedback node |
| OUT | output of the second stage |
| IBIAS | 1 uA reference current, sourced from VDD by the testbench |
| PH1, PH2 | non-overlapping phases of CH1 |
| PM1, PM2 | overlapping phases of CH2 |
| RRL_EN | enable of the ripple-reduction loop, which is not built yet; nothing inside uses it |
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
| CH2 | four nfet switches (A to MG and B to SG on PM1, A to SG and B to MG on PM2) | 4 fingers of 5 um / 0.35 um each |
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
fs -40 C) leave 53.8 degrees there, and the gain margin with 0.5 pF at the cold corners stays
within 0.5 dB of the ten fingers' (12.33 against 12.01 dB at ss_cold, 12.00 against 12.16 dB at
fs_cold, `signoff sim` on the schematic).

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

`signoff sim signoff/chopper_ia.toml core_ac --schematic --samples 0` and `... core_dc
--schematic` (2026-12-20) gave these figures on the schematic. The layout of the core does not
exist yet, so the rows stand in `signoff/pending` with that reason.

| Row | Limit | Worst on the schematic |
|---|---|---|
| `core_gain` | at least 64 dB | 99.5 dB at ff_hot |
| `phase_margin` | at least 52 degrees | 53.8 degrees at ff_hot with 3 pF |
| `core_offset` | within +/- 3 mV | 1.3 uV at fs_cold |
| `core_offset_mc` | mean +/- 3 sigma within +/- 3 mV | -2.35 to +2.20 mV, sigma 0.758 mV over 40 samples |
| gain margin (printed, no row yet) | | 12.0 dB at fs_cold with 0.5 pF |

## Against the op-amp alone

`doc/core_schematic.py` runs `core_ac` at every corner on four variants of the core: the op-amp
alone, with CH1 and the inverters, with CH2, and the whole core. A part left out is a 1 mOhm
resistor. The table below is its output of 2026-12-20 (`python doc/core_schematic.py --workers 4`).
It loads each corner's sections through padim, so its figures differ from those of `signoff sim`
by up to 0.6 degrees, because signoff starts ngspice with settings of its own.

| Corner | Load | Figure | Op-amp alone | With CH1 and the inverters | With CH2 | Core |
|---|---|---|---|---|---|---|
| tt | 0.5pF | DC gain (dB) | 101.57 | 101.57 | 101.56 | 101.56 |
| tt | 0.5pF | phase margin (deg) | 93.37 | 90.95 | 91.39 | 88.98 |
| tt | 0.5pF | gain margin (dB) | 15.01 | 15.61 | 15.09 | 15.51 |
| tt | 3pF | phase margin (deg) | 76.11 | 74.37 | 74.24 | 72.53 |
| tt | 3pF | gain margin (dB) | 20.95 | 20.84 | 20.19 | 20.02 |
| ss_cold | 0.5pF | DC gain (dB) | 102.21 | 102.21 | 102.20 | 102.20 |
| ss_cold | 0.5pF | phase margin (deg) | 113.25 | 96.28 | 110.45 | 93.95 |
| ss_cold | 0.5pF | gain margin (dB) | 10.22 | 13.30 | 10.11 | 12.45 |
| ss_cold | 3pF | phase margin (deg) | 93.08 | 79.63 | 90.81 | 77.54 |
| ss_cold | 3pF | gain margin (dB) | 16.67 | 15.32 | 15.94 | 14.10 |
| ss_hot | 0.5pF | DC gain (dB) | 100.10 | 100.10 | 100.09 | 100.09 |
| ss_hot | 0.5pF | phase margin (deg) | 95.00 | 93.00 | 93.28 | 91.28 |
| ss_hot | 0.5pF | gain margin (dB) | 15.74 | 16.45 | 15.88 | 16.40 |
| ss_hot | 3pF | phase margin (deg) | 79.55 | 78.03 | 77.88 | 76.37 |
| ss_hot | 3pF | gain margin (dB) | 21.83 | 21.91 | 21.08 | 21.12 |
| ff_cold | 0.5pF | DC gain (dB) | 101.80 | 101.79 | 101.79 | 101.79 |
| ff_cold | 0.5pF | phase margin (deg) | 87.44 | 84.67 | 85.26 | 82.50 |
| ff_cold | 0.5pF | gain margin (dB) | 15.14 | 15.66 | 15.12 | 15.45 |
| ff_cold | 3pF | phase margin (deg) | 69.31 | 67.41 | 67.29 | 65.42 |
| ff_cold | 3pF | gain margin (dB) | 20.76 | 20.50 | 19.86 | 19.53 |
| ff_hot | 0.5pF | DC gain (dB) | 99.51 | 99.51 | 99.50 | 99.50 |
| ff_hot | 0.5pF | phase margin (deg) | 72.31 | 70.16 | 70.40 | 68.26 |
| ff_hot | 0.5pF | gain margin (dB) | 16.84 | 16.84 | 16.01 | 15.87 |
| ff_hot | 3pF | phase margin (deg) | 56.96 | 55.57 | 55.15 | 53.78 |
| ff_hot | 3pF | gain margin (dB) | 17.21 | 17.07 | 15.75 | 15.61 |
| sf_cold | 0.5pF | DC gain (dB) | 102.60 | 102.60 | 102.59 | 102.59 |
| sf_cold | 0.5pF | phase margin (deg) | 100.16 | 95.80 | 97.67 | 93.37 |
| sf_cold | 0.5pF | gain margin (dB) | 12.98 | 13.40 | 13.33 | 13.48 |
| sf_cold | 3pF | phase margin (deg) | 80.97 | 77.71 | 78.74 | 75.52 |
| sf_cold | 3pF | gain margin (dB) | 19.03 | 18.04 | 18.54 | 17.38 |
| fs_cold | 0.5pF | DC gain (dB) | 101.12 | 101.12 | 101.11 | 101.11 |
| fs_cold | 0.5pF | phase margin (deg) | 103.17 | 100.19 | 100.87 | 97.91 |
| fs_cold | 0.5pF | gain margin (dB) | 11.90 | 12.59 | 11.42 | 12.00 |
| fs_cold | 3pF | phase margin (deg) | 83.90 | 81.92 | 81.83 | 79.89 |
| fs_cold | 3pF | gain margin (dB) | 18.19 | 18.12 | 17.15 | 17.08 |

Neither chopper moves the DC gain by more than 0.02 dB. CH1 costs 1.4 to 4.4 degrees of phase
margin at every corner but ss_cold, where it costs 13 to 17 degrees, because each of its gates is
near 16 kOhm there in series with the input pair's gates in the feedback path. The same resistance
raises the gain margin with 0.5 pF at ss_cold from 10.2 to 13.3 dB. CH2 costs 1.7 to 2.8 degrees,
from its junctions on the mirror's diode node. Together they cost 3.2 degrees at ff_hot with 3 pF,
where the margin is least.

padim's prediction of the op-amp alone, with `fold_draw` set to 0 as in this schematic (the RRL's
correction pair is not built), gives DC gains within 0.2 dB of the op-amp alone above, and phase
margins 0.9 to 2.6 degrees higher, as in `doc/core_verify.md`. padim's model does not hold CH1,
CH2 or the inverters, so the core's figures lie below its prediction by the amounts in the table.
With the RRL's draw of 0.25 uA from each folding node, which the committed sizing holds, the model
gives 0.6 degrees less at ff_hot with 3 pF.

The offset sigma of the schematic at tt is 0.758 mV over 40 samples, against 0.752 mV that padim
predicts for the op-amp alone without the draw; the choppers are held in one phase and add no
mismatch of their own to this figure.
