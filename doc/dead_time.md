# Dead time and chop frequency

The chop clock of the amplifier runs at 50 kHz. CH1 changes phase with a dead time of 20 ns
between PH1 and PH2, and CH2 changes phase with an overlap of 10 ns between PM1 and PM2, which lies
in the middle of the dead time of CH1. These are the defaults of `benches/chop_clock.inc` and
`rtl/chop_clock.v` (`DIVIDE` 4000, `DEAD` 4, `OVERLAP` 2), and they were fixed by the study on the
amplifier's schematic that this page describes. The last section shows the gain on a
2 mV sine.

| Parameter | Value | XSPICE parameter |
|---|---|---|
| Chop frequency | 50 kHz | `fchop` |
| Dead time of CH1 (PH1 and PH2) | 20 ns | `tdead` |
| Overlap of CH2 (PM1 and PM2) | 10 ns | `toverlap` |

## Why these values

The dead time of CH1 does not move the differential offset of the amplifier. Between 0, 5 and
20 ns the settled offset of each sample moves by at most 0.7 uV at 50 kHz and 1.4 uV at 100 kHz,
the ripple by at most 0.2 mV, and the gain by 0.03 % at 50 kHz. CH1 carries no bias current, so
its dead time withholds almost no charge. What the dead time must cover is the delay of the
inverters inside the core, which make PH1B and PH2B. When a phase falls, its complement follows
1.56 ns later at tt and 1.79 ns later at ss_cold. Without a dead time, the pfet of the outgoing
gate therefore still conducts for about 1.6 ns after the nfet of the incoming gate has closed, and
CH1 joins the bridge side to the feedback node at every change. A dead time of 5 ns leaves about
3 ns for skew in the clock wiring, but it gives CH1 its largest charge (6.0 fC a change against
4.8 fC at 20 ns) and each core its largest common-mode residue. At 20 ns the offset, ripple and
gain stay within the amounts above, the margin is 18 ns, and the overlap of CH2 stays inside the
dead time with 5 ns on each side. The dead time stays at 20 ns.

CH2 stays overlapping. Without the RRL, CH2 carries the Miller current of the core's offset
(82 nA in sample 26 at 50 kHz), and a gap in a chopper that carries current withholds charge
(finding 4 of the design review). The study did not try a gap in CH2. It ran before the RRL was
built and was not repeated with it; the RRL's demodulator later took the non-overlapping phases of
CH1 (`doc/rrl.md`).

The chop frequency stays at 50 kHz. At 100 kHz the ripple halves (from 98.7 to 49.9 mV in sample
26), but it still lies 25 times above the 2 mV row, so the RRL is needed at either frequency. The
part of the offset that comes from the edges doubles instead. The settled offsets of the three
samples move by -3.3, -1.1 and -1.7 uV, and the common-mode residue of each core goes from -344 to
-688 uV. The gain falls by 0.39 % (239.65 to 238.72 at nominal, the same in every sample), which
takes 0.93 of the 2.05 between the nominal gain and the gain row's lower limit of 237.6. A run of
`ia_tran` needs 27 % more time points at 100 kHz (45343 against 35668 at nominal), and its plateaus
cannot be shortened in return, because their length follows the settling of the differential loop
(a time constant near 26 us at tt, see below) and not the chop period.

## How the study was run

The study ran on `benches/ia_tran.sp` as it stood at commit 81f5db9, with a zero plateau of 200 us.
The settled offsets below showed that the offset had not settled there (up to 2.2 uV off in
sample 26), so the bench's zero plateau has since grown to 400 us; the figures of this page were
not run again on that version.

Every run is a copy of signoff's own deck of `ia_tran` on the schematic at tt, as
`signoff sim ... --schematic` writes it, with one `.param fchop=... tdead=... toverlap=10n` line
after the clock's parameters. Each run has a folder of its own under `build/dead_time/runs`, one
thread, signoff's ngspice start-up file (found through `SPICE_USERINIT_DIR`, as signoff runs it)
and its own core, so the figures equal those of `signoff sim`. Two runs go at a time, on cores 4 and
5. The overlap of CH2 is 10 ns in every case. `tests/test_chop_clock.py` compares the XSPICE clock
with the RTL at 5 ns and at 0 ns with this overlap, and at 100 kHz with the defaults. At 0 ns PH1
and PH2 change at the same instant.

Each case runs at nominal and in three mismatch samples. Samples 26 and 12 have the largest offset
of the 40 samples at tt (-42.19 and -33.02 uV), and sample 3 lies near the median in both offset
(+5.00 uV) and ripple (26.1 mV). The samples were picked from a 40-sample run of `ia_tran` as the
bench stood before its common-mode plateau grew to 300 us. The plateau of zero input is the same in
both versions, and the offsets of the three samples agree within 0.001 uV.

| Run | Deck | Figures |
|---|---|---|
| `ia_tran` | the bench as signoff writes it, with two more measures | gain, offset, ripple and CMRR as the bench prints them, the common-mode residue, the time points and the run time |
| Zero input | the same deck with zero input to 400 us, a 0 V probe at each chopper terminal, and pwl corners every 0.25 ns through two changes | the settled offset (the average from 360 to 400 us), the charges and the inverter delays |
| Held phases | the same deck with the phases held at DC in phase 1 or phase 2, operating point only | the offset of each phase |

The common-mode residue is the average of the two outputs less the input common mode over the
bench's window of zero input. Each core is a follower for the common mode, so the residue is the
mean of the two cores' chopped offsets. The differential output cancels it.

### Charge at the edges

In the zero-input runs, each core carries a 0 V source in series with every terminal of CH1 (INP,
INN and the pair's gates GP and GN) and with every node that CH2 switches (the first-stage outputs
A and B, the mirror gate MG and the second stage's gate SG). The charge of a terminal at a change
is the integral of its current from 5 ns before the start of the change to 200 ns after it, less
the mean current in the microsecond before the change. The subtraction removes the steady current,
which at CH2 is the Miller current of the core's offset. The runs take the last change into phase
1 before 400 us and the change after it (385 and 395 us at 50 kHz), and each figure is the mean over
both changes and both cores. A source that drives nothing puts pwl corners every 0.25 ns through
both changes, as in `benches/ch1_charge.sp`, so that ngspice resolves the 1 ns edges while the
rest of the run keeps the bench's 50 ns step limit.

The pair's gates and MG have settled 200 ns after a change. SG has no DC path, so the charge that
CH2 puts on it flows back through the Miller loop within the half period, and the figures of SG
and of the node that drives it hold only the part that arrives in the window. The charges are
summed in Python from the written currents, because ngspice's `meas tran ... integ` gave sums that
disagreed with a trapezoidal sum over its own time points at these windows.

### Commands

The samples were picked with

    cd /work/main && taskset -c 4,5 signoff sim signoff/chopper_ia.toml ia_tran --schematic --samples 40 --corner tt -j 2 --out build/dead_time/signoff_mc

and the study runs with

    cd /work/main && build/venv/bin/python doc/dead_time.py

which takes signoff's decks at tt and ss_cold into `build/dead_time/signoff_tt` and
`signoff_ss_cold`, runs 63 cases two at a time on cores 4 and 5 (`--cores` sets others), writes
every figure to `build/dead_time/results.json`, and prints the tables below into
`build/dead_time/tables.md`. `--reuse` keeps the runs whose deck has not changed. The tables are
the output of 2026-12-20 with ngspice 45, on `benches/ia_tran.sp` of commit 81f5db9 (1300 us
long). The run times are wall times of one run on one core while another run went on the
other core and other jobs shared the machine, so equal decks differed by up to 30 %. The number of
time points does not depend on the load.

## Results

### Offset, ripple and gain

Offset, ripple and gain are as `ia_tran` prints them. The settled offset is the one of the
zero-input run. At nominal the two cores are equal, so the differential offset is zero.

| fchop | Dead time | Sample | Gain | Offset, ia_tran (uV) | Offset, settled (uV) | Ripple (mV) | Common-mode residue (uV) | Time points | Run (s) |
|---|---|---|---|---|---|---|---|---|---|
| 50 kHz | 20 ns | nominal | 239.65 | -0.00 | +0.00 | 0.0 | -344 | 35668 | 15.8 |
| 50 kHz | 20 ns | 26 | 239.76 | -42.19 | -44.31 | 98.7 | -322 | 35622 | 15.3 |
| 50 kHz | 20 ns | 12 | 240.02 | -33.02 | -33.90 | 38.6 | -344 | 35775 | 15.3 |
| 50 kHz | 20 ns | 3 | 239.66 | +5.00 | +4.35 | 26.1 | -338 | 35826 | 14.3 |
| 50 kHz | 5 ns | nominal | 239.71 | -0.00 | -0.00 | 0.0 | -399 | 34797 | 15.4 |
| 50 kHz | 5 ns | 26 | 239.83 | -41.76 | -44.14 | 98.8 | -384 | 34624 | 16.3 |
| 50 kHz | 5 ns | 12 | 240.07 | -32.72 | -33.48 | 38.6 | -400 | 34730 | 17.9 |
| 50 kHz | 5 ns | 3 | 239.72 | +4.79 | +4.05 | 26.1 | -396 | 34681 | 17.0 |
| 50 kHz | 0 ns | nominal | 239.72 | -0.00 | +0.00 | 0.0 | -290 | 33103 | 15.1 |
| 50 kHz | 0 ns | 26 | 239.80 | -42.26 | -44.36 | 98.7 | -284 | 33203 | 14.8 |
| 50 kHz | 0 ns | 12 | 240.07 | -32.37 | -33.23 | 38.6 | -284 | 33293 | 17.0 |
| 50 kHz | 0 ns | 3 | 239.73 | +4.65 | +3.99 | 26.0 | -286 | 33264 | 18.7 |
| 100 kHz | 20 ns | nominal | 238.72 | +0.00 | -0.00 | 0.0 | -688 | 45343 | 21.6 |
| 100 kHz | 20 ns | 26 | 238.86 | -45.38 | -47.65 | 49.9 | -656 | 45127 | 19.8 |
| 100 kHz | 20 ns | 12 | 239.10 | -34.10 | -35.00 | 19.6 | -697 | 45618 | 21.7 |
| 100 kHz | 20 ns | 3 | 238.72 | +3.32 | +2.64 | 13.4 | -686 | 45627 | 23.5 |
| 100 kHz | 5 ns | nominal | 238.84 | -0.00 | -0.00 | 0.0 | -799 | 43587 | 24.9 |
| 100 kHz | 5 ns | 26 | 238.98 | -45.35 | -47.41 | 49.9 | -781 | 43239 | 24.7 |
| 100 kHz | 5 ns | 12 | 239.21 | -33.44 | -34.31 | 19.5 | -804 | 43544 | 19.8 |
| 100 kHz | 5 ns | 3 | 238.84 | +2.81 | +2.08 | 13.3 | -799 | 43341 | 20.9 |
| 100 kHz | 0 ns | nominal | 238.85 | -0.00 | -0.00 | 0.0 | -581 | 40190 | 21.4 |
| 100 kHz | 0 ns | 26 | 238.94 | -45.46 | -47.68 | 49.9 | -574 | 40439 | 21.8 |
| 100 kHz | 0 ns | 12 | 239.20 | -32.76 | -33.64 | 19.5 | -570 | 40570 | 22.4 |
| 100 kHz | 0 ns | 3 | 238.84 | +2.61 | +1.99 | 13.2 | -578 | 40378 | 22.6 |

The gain falls in proportion to the chop frequency. The line through 239.65 at 50 kHz and 238.72
at 100 kHz reaches 240.58 at 0 Hz, where `doc/ia_tran.md` gives 240.6 with the chopper held in
phase 1, and the dead time moves the gain by 0.03 to 0.05 %.

The common-mode residue is a direct current that CH1 carries from the bridge side to the feedback
node. Each change takes the charge in the first column of the next table from INP and gives about
the same charge to INN. In each core that current flows through R2 to the output, and 2 fchop q R2
with R2 of about 600 kOhm gives 82 to 93 % of the settled residue in every zero-input run. The
differential output sees only the difference between the cores. The largest difference here,
0.4 fC, is 40 pA at 50 kHz, or about 0.1 uV at the input through Rg / 2 (about 2.5 kOhm).

### Charges

| fchop | Dead time | Sample | CH1, from INP (fC) | CH1, from INN (fC) | CH1, into GP less GN (fC) | CH2, from A and B (fC) | CH2, into SG (fC) | CH2, steady current (nA) | CH1 from INP, core 1 less core 2 (fC) |
|---|---|---|---|---|---|---|---|---|---|
| 50 kHz | 20 ns | nominal | 4.76 | -4.75 | -0.02 | 9.94 | 20.06 | 0.0 | +0.00 |
| 50 kHz | 20 ns | 26 | 4.48 | -4.80 | +0.71 | 9.84 | 19.74 | 81.7 | -0.15 |
| 50 kHz | 20 ns | 12 | 4.78 | -5.02 | +1.28 | 9.73 | 19.54 | 32.0 | +0.40 |
| 50 kHz | 20 ns | 3 | 4.74 | -4.77 | -0.55 | 10.23 | 20.58 | 21.3 | -0.28 |
| 50 kHz | 5 ns | nominal | 6.02 | -5.77 | -0.01 | 9.54 | 19.15 | 0.0 | -0.00 |
| 50 kHz | 5 ns | 26 | 5.91 | -5.93 | +0.55 | 9.97 | 19.99 | 81.6 | -0.18 |
| 50 kHz | 5 ns | 12 | 6.08 | -6.05 | +1.06 | 9.97 | 20.04 | 32.0 | +0.40 |
| 50 kHz | 5 ns | 3 | 5.97 | -6.10 | -0.47 | 9.89 | 19.84 | 21.3 | -0.15 |
| 50 kHz | 0 ns | nominal | 4.35 | -4.33 | +0.04 | 5.32 | 10.80 | 0.0 | +0.00 |
| 50 kHz | 0 ns | 26 | 4.38 | -4.31 | +0.50 | 5.94 | 11.98 | 81.7 | -0.06 |
| 50 kHz | 0 ns | 12 | 4.25 | -4.15 | +0.98 | 4.36 | 8.88 | 31.9 | +0.11 |
| 50 kHz | 0 ns | 3 | 4.37 | -4.42 | -0.49 | 5.84 | 11.82 | 21.3 | -0.01 |
| 100 kHz | 20 ns | nominal | 4.76 | -4.57 | +0.00 | 9.96 | 20.05 | 0.5 | -0.00 |
| 100 kHz | 20 ns | 26 | 4.52 | -4.80 | +0.68 | 9.67 | 19.45 | 91.8 | -0.14 |
| 100 kHz | 20 ns | 12 | 4.76 | -4.67 | +1.10 | 8.93 | 18.01 | 36.2 | +0.40 |
| 100 kHz | 20 ns | 3 | 4.79 | -4.47 | -0.45 | 9.90 | 19.88 | 24.3 | -0.28 |
| 100 kHz | 5 ns | nominal | 5.96 | -5.89 | -0.01 | 9.55 | 19.18 | 0.6 | +0.00 |
| 100 kHz | 5 ns | 26 | 5.91 | -5.90 | +0.56 | 9.91 | 19.92 | 91.8 | -0.18 |
| 100 kHz | 5 ns | 12 | 6.09 | -5.76 | +1.14 | 9.18 | 18.45 | 36.2 | +0.40 |
| 100 kHz | 5 ns | 3 | 6.05 | -5.86 | -0.42 | 9.72 | 19.57 | 24.4 | -0.14 |
| 100 kHz | 0 ns | nominal | 4.36 | -4.29 | -0.01 | 5.55 | 11.20 | 0.4 | -0.00 |
| 100 kHz | 0 ns | 26 | 4.33 | -4.35 | +0.58 | 5.31 | 10.72 | 91.7 | -0.05 |
| 100 kHz | 0 ns | 12 | 4.21 | -4.11 | +0.94 | 3.88 | 7.88 | 36.2 | +0.12 |
| 100 kHz | 0 ns | 3 | 4.39 | -4.32 | -0.45 | 5.42 | 10.89 | 24.3 | -0.01 |

The charge per change does not depend on the chop frequency, so its current doubles at 100 kHz.
CH2 moves about half as much charge at 0 ns as at 5 or 20 ns. The steady current is the largest
mean current into SG over the microsecond before a change, of both changes and both cores.

### Step limit

`ia_tran` holds its step at 50 ns, and the DAC edges of the clock are 1 ns long. The table
compares the bench's limit with a 5 ns limit and with the runs that put corners through the edges.

| Sample | Step limit | Offset, ia_tran (uV) | Offset, settled (uV) | Ripple (mV) | settled_plus_ppm, settled_minus_ppm | Common-mode residue, settled (uV) | CH1, from INP (fC) | CH2, from A and B (fC) | Time points | Run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 50 ns | -0.00 | -0.00 | 0.00 | 12.1, 1.1 | -343 | 2.67 | 9.82 | 35668 / 10972 | 15.8 / 4.6 |
| nominal | 5 ns |  | -0.00 |  |  | -338 | 4.52 | 9.47 | 82616 | 30.6 |
| nominal | 50 ns, corners through the edges |  | +0.00 |  |  | -342 | 4.76 | 9.94 | 11674 | 5.0 |
| 26 | 50 ns | -42.19 | -44.35 | 98.72 | 35.5, 5.5 | -326 | 2.72 | 9.85 | 35622 / 10938 | 15.3 / 4.9 |
| 26 | 5 ns | -42.13 | -44.33 | 98.70 | 5.6, 0.5 | -322 | 4.20 | 9.32 | 268439 / 82636 | 128.3 / 34.7 |
| 26 | 50 ns, corners through the edges |  | -44.31 |  |  | -325 | 4.48 | 9.84 | 11662 | 5.9 |
| 12 | 50 ns | -33.02 |  | 38.62 | 11.9, 1.4 |  |  |  | 35775 | 15.3 |
| 12 | 5 ns | -33.03 |  | 38.62 | 4.0, 1.0 |  |  |  | 268581 | 128.4 |
| 12 | 50 ns, corners through the edges |  | -33.90 |  |  | -344 | 4.78 | 9.73 | 11734 | 5.8 |

Where a cell holds two figures, the first is the `ia_tran` run and the second the zero-input run.
The 50 ns limit changes neither the offset (by 0.06 uV at most), nor the ripple, nor the
common-mode residue (by 5 uV at most). It does change the charge read at a change, because ngspice
then crosses a change in a few steps, and the charge at INP reads 2.7 fC against 4.2 to 4.8 fC with
a 5 ns limit or with the edges resolved. The net charge of a period, which sets the residue, stays
the same. Every charge on this page therefore comes from the runs with corners through the edges.
The `settled_*_ppm` figures of the bench do move with the step limit (35.5 against 5.6 ppm in
sample 26), so at 50 ns part of what they show is the step. A 5 ns limit makes `ia_tran` take 7.5
times as many time points.

### Settling of the zero plateau

The plateau of zero input in `ia_tran` ends at 200 us, before the offset has settled.

| Sample | Offset, 120 to 160 us (uV) | Offset, ia_tran, 160 to 200 us (uV) | Offset, settled (uV) | CMRR, ia_tran (dB) | CMRR against the settled offset (dB) |
|---|---|---|---|---|---|
| 26 | -33.94 | -42.19 | -44.31 | 86.9 | 111.9 |
| 12 | -29.78 | -33.02 | -33.90 | 91.3 | 100.3 |
| 3 | +7.32 | +5.00 | +4.35 | 93.3 | 101.5 |

The distance to the settled offset falls by a factor of 4.6 to 4.9 in each 40 us, a time constant of
25 to 26 us, which matches the differential loop's unity-gain frequency near 6 kHz in
`doc/ia_loop.md`. The bench reads the common-mode plateau against the unsettled zero plateau, so
its CMRR holds the remainder of the settling as a common-mode error. Against the settled offset the
same runs give 100 to 112 dB.

### Offset of the samples

The offset of the samples is not made at the edges. The dead time moves it by 1.4 uV at most and
the load by 0.3 uV, and the chop frequency moves it only by the 1.1 to 3.3 uV that scale with
fchop. It is not an offset left over by chopping either. With the phases held, the mean of the two
phases is within 1.8 uV, while the same sample gives up to 44 uV with the clock running.

| Sample | Held in phase 1 (uV) | Held in phase 2 (uV) | Mean of both (uV) | Chopped, settled (uV) |
|---|---|---|---|---|
| 26 | -2138.0 | +2137.5 | -0.29 | -44.31 |
| 12 | -833.1 | +833.6 | +0.27 | -33.90 |
| 3 | -571.0 | +567.5 | -1.76 | +4.35 |

| Load on each output | Offset, settled (uV) | Ripple (mV) | Common-mode residue (uV) | CH1, from INP (fC) |
|---|---|---|---|---|
| 0.5 pF | -44.61 | 99.1 | -704 | 10.34 |
| 3 pF | -44.31 | 98.4 | -325 | 4.48 |
| 10 pF | -44.44 | 97.2 | -225 | 3.25 |

The load rows are sample 26 at 50 kHz and 20 ns, and their ripple is that of the zero-input run.
The residue and CH1's charge change with the load, while the differential offset stays within
0.3 uV.

### Inverter delays

The delay is taken between the 50 % points of a phase and its complement inside core 1, at the
change into phase 2, where PH1 falls and PH2 rises.

| Corner | PH1B behind PH1 (ns) | PH2B behind PH2 (ns) |
|---|---|---|
| tt | 1.56 | 0.70 |
| ss_cold | 1.79 | 0.74 |

## Gain demonstration

![Gain on a 2 mV sine](gain_demo.png)

The figure shows the amplifier's schematic at tt with the chop clock at 50 kHz and 20 ns, driven
from the bridge of `ia_tran` (175 Ohm from VDD/2 plus and minus half the input) by a differential
sine of 2 mV amplitude at 1 kHz that starts at 200 us. Each output carries 3 pF. It was made on
2026-12-20 by

    cd /work/main && build/venv/bin/python doc/gain_demo.py

which writes its deck, log and raw file into `build/gain_demo` and the figure into
`doc/gain_demo.png`. The deck loads the kit through `padim.kit.corner_section("tt")` and the cells
from `netlist/`, and ngspice runs with its own default settings, not signoff's. The run took 34 s
on core 4.

| Figure | Value |
|---|---|
| Gain, fit of the last two periods | 236.51 |
| Gain, peak to peak of OUTP - OUTN against the source's 4 mV | 236.87 |
| Phase of the output against the input | -9.31 degrees |
| OUTP and OUTN | 0.352 V to 0.837 V each |
| Output common mode | 0.59966 V on average, 0.58849 V at least |

The fit takes the sine, its cosine and an offset by least squares, each time point weighted by its
share of the time, because ngspice crowds its points at the clock edges. At 1 kHz the differential
loop is already past a tenth of its bandwidth. A single pole at 1 kHz / tan(9.31 degrees) =
6.09 kHz takes the gain of 239.65 that `ia_tran` prints at DC to 236.49, within 0.01 % of the fit.
The peak to peak is taken against the source, because CH1 puts short kicks on INP and INN at every
change. The common mode of the outputs dips to 11.2 mV below its average at the changes of the
clock, equally in both outputs, so the difference does not show it.

## Open items

The 40-sample offset of `ia_tran` at tt (`chopped_offset_mc`) is not met by any dead time or chop
frequency of this study. The offset arises only while the clock runs, and its cause is not found
yet.

The zero plateau of `ia_tran` is short of its settled offset by up to 2.1 uV at 200 us in these
samples, and the bench's CMRR reads the remainder as a common-mode error. The miss of `cmrr_mc` on
the schematic (21 of 40 samples below 100 dB, the least 86.9 dB in sample 26, as `doc/ia_tran.md`
gives it) may have the same cause.
