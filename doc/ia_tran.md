# Amplifier transient

`benches/ia_tran.sp` runs the amplifier (`netlist/chopper_ia.spice`) with the chop clock of
`benches/chop_clock.inc` and prints the figures of the locked rows `gain`, `chopped_offset`,
`supply_current`, `cmrr` and `ripple`. The bridge is two 350 Ohm gauges on each side, so each
input sees 175 Ohm from VDD/2 +/- vd/2, and each output carries 3 pF. RRL_EN rises at 1 us, and the
ripple-reduction loops settle within 11 chop periods (`doc/rrl.md`), well inside the zero plateau.

| Time (us) | Input | Figures from the last two chop periods |
|---|---|---|
| 0 to 400 | zero, common mode VDD/2 | `offset_uv` (the output over the gain), `ripple_mv` (the largest excursion of the differential output from its average), `supply_ua` |
| 400 to 700 | common mode 50 mV higher | `cmrr_db`, from the change of the differential output and of the measured input common mode |
| 700 to 1100 | +vd (2 mV) | the +vd level of `gain` |
| 1100 to 1500 | -vd | `gain`, the output step over the measured input step |

`supply_ua` is the current that the amplifier draws from VDD, with the 1 uA reference into IBIAS
and the inverters inside the cores that make PH1B and PH2B. The chop clock's logic is not in this
figure: its XSPICE gates draw no current, and its DAC bridges drive the phase lines as ideal
sources, not from VDD.

Every figure is an average over whole chop periods (40 us, two periods at 50 kHz). The transient
holds a step limit of 100 ns. With the RRL in, 50 ns took 44 s a run on one core against 31 s, and
moved no figure of tt or of one mismatch sample by more than 0.004 uV of offset, 0.3 % of ripple or
0.6 dB of a CMRR near 120 dB. The
differential loop has a bandwidth of GBW / 241, 4.3 kHz at ss_hot with the searched core, so a
differential step settles with a time constant of about 37 us there. The differential plateaus are
400 us long and the common-mode one 300 us, because a CMRR figure is a differential response too.
The start from the operating point settles like a differential step, so the zero plateau is 400 us
long as well. With 200 us there, the dead-time study (`doc/dead_time.md`) found the offset up to
2.2 uV from its settled value, and the CMRR of the samples read up to 13 dB low.
`settled_plus_ppm` and `settled_minus_ppm` print the change of the output between the last two
pairs of chop periods of each differential plateau, as a share of its step.

## Figures on the schematic

With the RRL, `signoff run signoff/chopper_ia.toml` (2026-12-21) gives a gain of 239.53 to 240.17 at
the corners and 239.52 to 240.49 over 40 samples, a chopped offset of -9.05 to +8.89 uV (mean
+/- 3 sigma), a ripple of at most 1.11 mV in every sample, a CMRR of at least 108.6 dB over the
samples and a supply of at most 40.5 uA (`doc/rrl.md`). One run takes 45.9 s on one core, against
16.3 s without the RRL.

Before the RRL was built, `signoff sim signoff/chopper_ia.toml ia_tran --schematic` on 2026-12-20
(the 1500 us bench) gave these figures at every corner and over the 40 mismatch samples at tt:

| Corner | Gain | Offset (uV) | CMRR (dB) | Supply (uA) | Settled +vd, -vd (ppm) |
|---|---|---|---|---|---|
| tt | 239.66 | 0.0000001 | 239 | 32.94 | 8.1, 1.3 |
| ss_cold | 239.91 | -0.000003 | 226 | 30.29 | 10.0, 7.4 |
| ss_hot | 239.49 | 0.0000004 | 237 | 33.67 | 64.9, 53.4 |
| ff_cold | 239.67 | 0.0000005 | 227 | 32.48 | 10.2, 0.2 |
| ff_hot | 239.15 | -0.000002 | 218 | 35.36 | 4.0, 0.2 |
| sf_cold | 239.71 | -0.000002 | 228 | 30.20 | 12.5, 22.3 |
| fs_cold | 239.88 | -0.000002 | 217 | 32.60 | 6.5, 4.5 |
| 40 samples at tt | 239.22 to 240.04 | -44.3 to +17.2, sigma 11.3 | 97.1 to 154.8 | 31.51 to 34.26 | at most 24.2 |

| Row | Limit | Worst on the schematic |
|---|---|---|
| `gain`, `gain_mc` | 237.6 to 242.4 | 239.15 at ff_hot |
| `chopped_offset` | within +/- 20 uV | met at every corner (no mismatch) |
| `chopped_offset_mc` | mean +/- 3 sigma within +/- 20 uV | -37.2 to +30.8 uV, missed |
| `supply_current`, `supply_current_mc` | at most 50 uA | 35.4 uA at ff_hot |
| `cmrr` (stretch) | at least 100 dB | 217 dB without mismatch; 97.1 dB in sample 7, the one sample of 40 below 100 dB |
| `ripple` (stretch), `ripple_mc` | at most 2 mV | up to 98.4 mV in sample 26, 38 of 40 samples above 2 mV |

The ripple is that of the missing ripple-reduction loop: a core offset of 1 mV makes about 0.1 V
of triangular ripple at 50 kHz. The chopped offset of the samples comes with the clock running
(with the phases held, both phases average to within 1.8 uV), but it does not follow the ripple
alone: samples 8 and 39 carry about 76 mV of ripple and about -6 uV of offset. Its cause is not
found yet. The misses stand in `signoff/pending`.

The gain lies 0.36 % below 1 + 2 R2 / Rg = 241 reduced by the core's loop gain (240.52 at tt, from
`core_ac`'s 101.56 dB). With the chopper held in phase 1 (a DC run of the same schematic) the
gain is 240.6. The loss grows in proportion to the chop frequency (`doc/dead_time.md`).

## Hand checks

`tests/test_ia_tran.py` runs the bench at tt and holds each figure that it computes (2026-12-20):

| Figure | Against | Result |
|---|---|---|
| gain | (1 + 2 R2 / Rg) / (1 + (1 + 2 R2 / Rg) / A), with A from `core_ac` | 239.65 against 240.52, within the test's 0.5 % |
| offset | 50 uV in series with INP, both signs | +50.003 and -50.003 uV |
| CMRR | one gauge of a Wheatstone bridge high by e, which gives a CMRR of (4 + 3 e) / (2 e), at 99.9 and 100.1 dB, once on each side | 99.894 and 100.093 dB, judged miss and met against the 100 dB row |

A deck without the amplifier's cell fails.

## Run time and the CI budget

One run of the 1300 us bench on the schematic took 14.8 to 19.3 s on core 7 (tt 17.8 s, the
slowest ff_cold 19.3 s), with other runs on the other cores (`taskset -c 7 signoff sim ... --samples 0 --corner CORNER`,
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

The 1300 us bench with the chopper extracted with R and C took 573 s against 13.6 s for the
schematic. The number of timepoints does not change with the extraction (2962 against 2958 in
100 us); the time goes into loading the devices, 0.95 s against 5.1 s, because an extracted
netlist holds every finger as an instance of its own where the schematic multiplies one. The
tolerances `trtol = 20`, `reltol = 3e-3` and `method = gear` did not shorten the run.

The amplifier itself is extracted with C only (its `[[cell]]` sets no parasitics). With the three
cells above extracted, 1300 us take about 105 s, and the 1500 us of the bench about 120 s.
The op-amp's own fingers (about 100 a core), CH2
and the inverters will add to it, so an extracted run of the 1500 us bench is estimated at 120 to 170 s
on one core, five to seven times the 25 s that the CI budget allows. 47 runs of 170 s take more than an hour on
two cores. The plateau lengths follow the settling of the differential loop, the chop frequency does
not shorten them, and the simulator's tolerances do not help, so the bench is not changed here;
the budget stands open in `signoff/pending` (`unbuilt:budget:ia_tran_extracted`) until the core is
drawn and one extracted run is measured.
