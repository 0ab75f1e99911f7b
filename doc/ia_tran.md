# Amplifier transient

`benches/ia_tran.sp` runs the amplifier (`netlist/chopper_ia.spice`) with the chop clock of
`benches/chop_clock.inc` and prints the figures of the locked rows `gain`, `chopped_offset`,
`supply_current`, `cmrr` and `ripple`. The bridge is two 350 Ohm gauges on each side, so each
input sees 175 Ohm from VDD/2 +/- vd/2, and each output carries 3 pF. RRL_EN rises at 1 us, but
the ripple-reduction loop is not built yet, so nothing in the core uses it.

| Time (us) | Input | Figures from the last two chop periods |
|---|---|---|
| 0 to 200 | zero, common mode VDD/2 | `offset_uv` (the output over the gain), `ripple_mv` (the largest excursion of the differential output from its average), `supply_ua` |
| 200 to 500 | common mode 50 mV higher | `cmrr_db`, from the change of the differential output and of the measured input common mode |
| 500 to 900 | +vd (2 mV) | the +vd level of `gain` |
| 900 to 1300 | -vd | `gain`, the output step over the measured input step |

Every figure is an average over whole chop periods (40 us, two periods at 50 kHz). The
differential loop has a bandwidth of GBW / 241, 4.3 kHz at ss_hot with the searched core, so a
differential step settles with a time constant of about 37 us there. The differential plateaus are
400 us long and the common-mode one 300 us, because a CMRR figure is a differential response too.
`settled_plus_ppm` and `settled_minus_ppm` print the change of the output between the last two
pairs of chop periods of each differential plateau, as a share of its step.

## Figures on the schematic

From `signoff sim signoff/chopper_ia.toml ia_tran --schematic` on 2026-12-20, at every corner and
over the 40 mismatch samples at tt:

| Corner | Gain | Offset (uV) | CMRR (dB) | Supply (uA) | Settled +vd, -vd (ppm) |
|---|---|---|---|---|---|
| tt | 239.65 | -0.00000001 | 264 | 32.94 | 12.1, 1.1 |
| ss_cold | 239.90 | -0.000003 | 230 | 30.29 | 7.9, 1.4 |
| ss_hot | 239.49 | 0.0000004 | 228 | 33.67 | 55.7, 55.3 |
| ff_cold | 239.67 | 0.0000006 | 239 | 32.48 | 13.4, 4.1 |
| ff_hot | 239.15 | -0.000003 | 234 | 35.36 | 2.1, 0.3 |
| sf_cold | 239.70 | -0.000002 | 223 | 30.20 | 6.0, 14.7 |
| fs_cold | 239.88 | -0.000002 | 224 | 32.60 | 29.8, 0.4 |
| 40 samples at tt | 239.22 to 240.04 | -42.2 to +16.1, sigma 11.0 | 86.9 to 119.0 | 31.51 to 34.26 | at most 35.5 |

| Row | Limit | Worst on the schematic |
|---|---|---|
| `gain`, `gain_mc` | 237.6 to 242.4 | 239.15 at ff_hot |
| `chopped_offset` | within +/- 20 uV | met at every corner (no mismatch) |
| `chopped_offset_mc` | mean +/- 3 sigma within +/- 20 uV | -36.1 to +29.9 uV, missed |
| `supply_current`, `supply_current_mc` | at most 50 uA | 35.4 uA at ff_hot |
| `cmrr` (stretch) | at least 100 dB | 223 dB without mismatch; 86.9 dB in sample 26, 21 of 40 samples below 100 dB |
| `ripple` (stretch), `ripple_mc` | at most 2 mV | up to 98.7 mV in sample 26, 38 of 40 samples above 2 mV |

The misses are those of the missing ripple-reduction loop. A core offset of 1 mV makes about
0.1 V of triangular ripple at 50 kHz, and the chopped offset and CMRR of a sample follow its
ripple. They stand in `signoff/pending` until the RRL is built.

The gain lies 0.36 % below 1 + 2 R2 / Rg = 241 reduced by the core's loop gain (240.52 at tt, from
`core_ac`'s 101.56 dB). With the chopper held in phase 1 (a DC run of the same schematic) the
gain is 240.6. The difference comes with chopping and is studied with the dead time.

## Hand checks

`tests/test_ia_tran.py` runs the bench at tt and holds each figure that it computes:

| Figure | Against | Result |
|---|---|---|
| gain | (1 + 2 R2 / Rg) / (1 + (1 + 2 R2 / Rg) / A), with A from `core_ac` | 239.65 against 240.52, within the test's 0.5 % |
| offset | 50 uV in series with INP, both signs | +50.004 and -50.003 uV |
| CMRR | one gauge of a Wheatstone bridge high by e, which gives a CMRR of (4 + 3 e) / (2 e), at 99.9 and 100.1 dB, once on each side | 99.895 and 100.091 dB, judged miss and met against the 100 dB row |

A deck without the amplifier's cell fails.

## Run time and the CI budget

One run of the schematic took 14.8 to 19.3 s on core 7 (tt 17.8 s, the slowest ff_cold 19.3 s),
with other runs on the other cores (`taskset -c 7 signoff sim ... --samples 0 --corner CORNER`,
2026-12-20).

The amplifier is not drawn yet, so the extracted run was estimated from the cells that are:
`signoff extract` wrote `input_pair`, `input_chopper` and `feedback_array`, and 100 us of the
bench ran with them in place of their schematics, at tt on one core (padim's decks, not signoff's):

| Cells extracted | Parasitics | 100 us of ia_tran |
|---|---|---|
| none | | 1.5 s |
| `input_chopper` | R and C, as its `[[cell]]` asks | 32.9 s |
| `input_chopper` | C | 3.6 s |
| `feedback_array` | C | 3.5 s |
| `input_pair` | C | 4.9 s |
| all three | C | 8.1 s |

The whole 1300 us with the chopper extracted with R and C took 573 s against 13.6 s for the
schematic. The number of timepoints does not change with the extraction (2962 against 2958 in
100 us); the time goes into loading the devices, 0.95 s against 5.1 s, because an extracted
netlist holds every finger as an instance of its own where the schematic multiplies one. The
tolerances `trtol = 20`, `reltol = 3e-3` and `method = gear` did not shorten the run.

The amplifier itself is extracted with C only (its `[[cell]]` sets no parasitics). With the three
cells above extracted, 1300 us take about 105 s. The op-amp's own fingers (about 100 a core), CH2
and the inverters will add to it, so an extracted run is estimated at 105 to 150 s on one core,
four to six times the 25 s that the CI budget allows. 47 runs of 150 s take about an hour on two
cores. The plateau lengths follow the settling of the differential loop, the chop frequency does
not shorten them, and the simulator's tolerances do not help, so the bench is not changed here;
the budget stands open in `signoff/pending` (`unbuilt:budget:ia_tran_extracted`) until the core is
drawn and one extracted run is measured.
