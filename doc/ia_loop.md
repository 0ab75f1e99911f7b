# Amplifier loop bench

Each core of `chopper_ia` is a non-inverting amplifier. Core A1 drives OUTP, and its feedback runs
through R2A and its Cf to FB1 and back to its inverting input. A2 does the same through R2B to
FB2, and Rg joins FB1 and FB2. A differential signal sees the feedback factor Rg / (2 R2 + Rg), so
the loop of each core crosses unity near 6 kHz. A common-mode signal draws no current through Rg,
so each core is a unity-gain follower through R2 into the capacitance at its own inverting input.
Without Cf, R2 and that capacitance make a pole below the core's unity-gain frequency (finding 2 of
the design review). `benches/ia_loop.sp` measures the loop gain of each core in both modes and
prints its phase margin, which the locked rows `ia_phase_margin_cm` and `ia_phase_margin_dm` hold
to at least 52 degrees with 3 pF on each output.

The bench holds the chopper in phase 1 (PH1 and PM1 at VDD, PH2 and PM2 at 0) with RRL_EN low, and
puts `{cload}` on each output. The inputs sit at VDD/2 and carry no AC signal.

## How the loop is opened

The inverting input of a core lies inside `chopper_ia`, where a testbench cannot reach it. The
bench therefore builds the amplifier again from its parts, in the block labelled
`* Amplifier from its parts`. That block holds the instances of `netlist/chopper_ia.spice` with the
same names, cells, parameters and nets (in lower case, VSS as 0), except that the INN of A1 is the
node `inv1` and the INN of A2 is `inv2`. `tests/test_ia_loop.py` compares the block with the cell
and fails on any difference, so the copy cannot drift from the cell.

| Part | Instances | Purpose |
|---|---|---|
| Amplifier | `xa1`, `xa2`, `xarray`, `XCF1`, `XCF2`, `XMR0` to `XMR4` | the cell's own instances |
| Loop breaks | `lbreak1`, `cbreak1`, `vdrive1` and the same for A2 | 1 GH closes `inv1` to FB1 at DC, and 1 F drives it for AC |
| Replicas | `xreplica1`, `xreplica2`, `XMRR1`, `XMRR2` | a core whose INN loads FB1 (FB2) in place of the opened input |
| Whole cell | `xdut` | `chopper_ia` itself, closed, on inputs of its own |

The opened input is driven by the source, so it no longer loads FB1. Each replica core puts its INN
back on FB1 (FB2), with its INP on the same input as its core. It is biased from a copy of its
core's mirror device (`XMRR1`, `XMRR2`), so its output settles within 5 uV of its core's at every
corner and its input capacitance is the one that the core has.

The sign-off holds a row only to a bench that instantiates the row's cell, so the bench also holds
`xdut`. Its closed differential gain at 1 Hz is printed as `cell_gain_dm`. At tt the cell's closed
differential response lies within 0.005 dB and 0.3 degrees of the one predicted from the parts'
loop gain, T / (beta (1 + T)) with beta = v(fb1) / v(outp), from 0.01 Hz to 1 MHz.

## Modes and figures

The control block runs two AC sweeps from 0.01 Hz to 1 GHz. For the common mode, `vdrive1` and
`vdrive2` are equal. For the differential mode, `vdrive2` (and the second input of `xdut`) is
turned to 180 degrees with `alter`. The loop gain of A1 is -v(fb1) / v(inv1), and that of A2 is
-v(fb2) / v(inv2). Each figure is printed once for A1 and then once for A2, and the sign-off judges
both.

| Figure | Meaning | Unit |
|---|---|---|
| `pm_cm_deg`, `pm_dm_deg` | phase margin at the first fall of the loop gain through unity | degrees |
| `unity_cm_khz`, `unity_dm_khz` | unity-gain frequency of the loop gain | kHz |
| `gm_cm_db`, `gm_dm_db` | gain margin where the phase first falls through -180 degrees | dB |
| `dc_cm_db`, `dc_dm_db` | loop gain at 0.01 Hz | dB |
| `cell_gain_dm` | closed differential gain of `xdut` at 1 Hz | V/V |

A sweep in which the loop gain never falls through unity, or its phase never through -180
degrees, voids the run, so a missing margin is never read as a pass.

## Running it

The bench is entered in `signoff/chopper_ia.toml` as `ia_loop` with `cell = "chopper_ia"`. You run
it on the schematic at every corner with

    signoff sim signoff/chopper_ia.toml ia_loop --schematic --samples 0

The rows have no mismatch samples. The tests run the bench at tt with the kit's sections through
`tests/ngspice.py`:

    PADIM_TABLES=build/tables python -m pytest -q -s tests/test_ia_loop.py

## Hand checks

At tt the tests read each AC sweep again through `padim.verify.loop_figures`. The second reading
agrees with the printed loop gain, phase margin and gain margin to the third decimal, and with the
unity-gain frequency within 0.03 %. The low-frequency loop gains are checked against `core_ac` and
the feedback factors.

In the differential mode the middle of Rg stays at AC ground. FB1 then takes
(Rg / 2) / (R2 + Rg / 2) = Rg / (2 R2 + Rg) of OUTP, which is 1/241 with R2 of 12 units and Rg of
10 units in parallel, and each core drives R2 + Rg / 2 (602.2 kOhm at tt). In the common mode no
current flows in Rg, and FB1 takes R_in / (R_in + R2) of OUTP. At 0.01 Hz, R_in is the break's
1 GH (63 MOhm, in quadrature with R2), because the gates at FB1 draw nothing, so the factor is
0.99995 and each core drives no resistive load.

| Mode | `core_ac` at tt with the mode's load | Times the feedback factor | Bench at 0.01 Hz |
|---|---|---|---|
| Differential | 137444 with rload = 602.2 kOhm | 570.3 | 581.2 (+1.9 %) |
| Common | 5.035e5 without rload | 5.035e5 | 5.066e5 (+0.6 %) |

The tests allow 3 %. The residue is the core's bias current. The mirror of the cell gives each
core 1.025 uA at tt, while `core_ac` feeds 1 uA straight into IBIAS. A run of the bench with 1 uA
sources in place of the mirror outputs gave 570.4 in the differential mode and 5.035e5 in the
common mode.

## Cf and the capacitance at FB1

Without Cf, the common-mode feedback factor is 1 / (1 + j w R2 C), where C is the capacitance at
FB1. The tests read C from that divider at 100 kHz in a copy of the bench and the cell without Cf.
At tt, FB1 carries 1.105 pF with the replica and 0.086 pF without it (the feedback array's own), so
the replica's INN accounts for about 1.02 pF. With R2 = 599.7 kOhm the pole lies at 240 kHz, lower
than the 0.7 pF and 0.4 MHz that the architecture estimated.

| Case at tt | CM phase margin | CM unity-gain frequency | CM gain margin |
|---|---|---|---|
| Bench | 77.06 degrees | 999 kHz | 23.14 dB |
| Without the replicas | 78.42 degrees | 1529 kHz | 18.22 dB |
| Without Cf | 16.16 degrees | 588 kHz | 11.74 dB |

With Cf, the common-mode feedback factor above the zero at 1 / (2 pi R2 Cf) tends to
Cf / (Cf + C), so the input capacitance sets where the loop crosses unity. Without the replicas,
the crossing moves up by half and the gain margin falls by 5 dB. A run of the bench without the
replicas at every corner (2026-12-20) moved the common-mode margin by -3.3 degrees (ss_cold) to
+2.7 degrees (fs_cold), so the replicas are kept. A replica whose output sits at the low rail
(its INP 2 mV below its core's) gave up to 2.7 degrees more margin in the same runs, which is why each replica is
biased exactly as its core is.

Without Cf the common-mode margin at tt is 16.16 degrees, and the same copy at every corner gave
9.5 degrees (ff_hot) to 20.5 degrees (ss_cold). The differential margin moves from 92.7 to 90.0
degrees only. The runs at every corner named in this section loaded each corner through padim's
sections, so they differ from those of `signoff sim` by up to 0.3 degrees.

## Figures at every corner

`signoff sim signoff/chopper_ia.toml ia_loop --schematic --samples 0` (2026-12-20) gave these
figures on the schematic with 3 pF on each output. Where A1 and A2 differ, the lesser is given.

| Corner | `pm_cm_deg` | `unity_cm_khz` | `gm_cm_db` | `pm_dm_deg` | `unity_dm_khz` | `gm_dm_db` | `dc_cm_db` | `dc_dm_db` | `cell_gain_dm` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 77.06 | 999.4 | 23.15 | 92.71 | 6.399 | 36.35 | 114.09 | 55.29 | 240.59 |
| ss_cold | 83.68 | 1119.5 | 17.52 | 93.32 | 6.350 | 33.48 | 113.56 | 56.07 | 240.62 |
| ss_hot | 79.89 | 758.8 | 23.72 | 92.64 | 4.617 | 36.39 | 114.02 | 55.03 | 240.57 |
| ff_cold | 71.79 | 1233.4 | 23.21 | 92.63 | 8.456 | 37.49 | 113.08 | 54.39 | 240.54 |
| ff_hot | 63.59 | 872.3 | 22.12 | 92.01 | 6.028 | 43.25 | 113.25 | 52.94 | 240.46 |
| sf_cold | 78.24 | 1143.2 | 21.30 | 92.96 | 7.189 | 35.25 | 113.91 | 55.76 | 240.61 |
| fs_cold | 83.52 | 1185.2 | 20.30 | 93.10 | 7.397 | 31.69 | 112.42 | 54.57 | 240.55 |

The least common-mode margin is 63.59 degrees at ff_hot and the least differential margin is
92.01 degrees at ff_hot, so both rows are met on the schematic. The least gain margin is 17.52 dB
(common mode, ss_cold).

## Limits of the bench

The bench's copy of the cell is made of the `core` and `feedback_array` cells and the kit's
devices. Once the cells are drawn, the sign-off simulates `core` and `feedback_array` from their
own layouts, but the top-level wiring of `chopper_ia` lies in `xdut` only, not in the loop.
`cell_gain_dm` is therefore the only figure that the extracted top level moves.
