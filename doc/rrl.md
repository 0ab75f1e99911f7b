# Ripple-reduction loop

Each core carries its own ripple-reduction loop (RRL, cell `rrl` in `netlist/rrl.spice`). A core
offset Vos is chopped by CH1 and CH2 into a square-wave current gm1 Vos, which the Miller
capacitor Cc turns into a triangle of gm1 Vos / (2 Cc fchop) peak to peak at the core's output.
The RRL senses that triangle, integrates it and draws a correcting current from the folding nodes
FA and FB, ahead of CH2, until the triangle is gone. With RRL_EN low it is reset and draws no
correction.

| Port | Direction | Description |
|---|---|---|
| OUT | input | the core's output, sensed through Cs |
| FA, FB | output | the core's folding nodes, where the correction pair draws its current |
| IBIAS | input | the core's reference gate (0.2 uA a 5 um / 8 um nfet finger) |
| PH1, PH1B, PH2, PH2B | input | the non-overlapping phases of CH1 and their complements, which the demodulator shares |
| RRL_EN | input | high runs the loop; low resets the integrator and removes the correction |
| VDD, VSS | supply | 1.2 V and ground |

RRL_EN must be low whenever the clock is held, in every testbench too. With the clock stopped
nothing sets the integrator's differential output, which then drifts until the correction reaches
its range (about 500 nA, 4 to 6 mV at the core's input). `core_dc`, `core_ac` and `ia_loop` hold
RRL_EN low, and `ia_tran` raises it at 1 us.

## Circuit

The sense capacitor Cs (a 15 um MiM square, 0.46 pF at tt) runs from OUT to the sense node S. The
demodulator joins S to the integrator's input IP on PH1 and to IN on PH2, so the current Cs dv/dt
of the triangle reaches the integrator as a DC difference. Its switches are transmission gates of
a 1 um / 0.5 um nfet and a 1 um / 0.35 um pfet, because an nfet alone at VREF with 1.2 V on its
gate is in weak inversion at the cold corners (several MOhm). The demodulator uses the
non-overlapping phases of CH1, not the overlapping phases of CH2. During an overlap S would join
IP to IN, and the charge that flows between them would multiply the ripple left after settling by
1 + 2 tov Gsh / Cs (Gsh the conductance of the two switches in series), 2.7 mV peak to peak at
ff_hot with 10 ns against 0.56 mV without. The dead time withholds only the sense current of a few
nA for 20 ns.

The integrator is one fully differential amplifier with an nfet input pair (10 fingers of
5 um / 8 um a side, 0.4 uA a side) and MiM capacitors Cint from each output to the opposite
input (48 um squares, 4.6 pF at tt). Each load is a stack of four pfet fingers of 5 um / 8 um in
series, biased from a replica stack. The long stack keeps the loads' transconductance low, so
that the pfet's large VT mismatch (15.3 mV um against the nfet's 7.5 mV um) adds little to the
integrator's offset.

The correction pair (one nfet finger of 5 um / 4 um a side) takes the integrator's outputs on
its gates. Its drains are FA and FB and its tail is 0.5 uA, so each device draws the 0.25 uA
that the core's sizing takes from each folding node (`fold_draw` in `specs/core.toml`). The
correction difference can reach the whole tail, about 500 nA.

VREF is an nfet diode at 0.4 uA (0.55 V at ff_hot to 0.67 V at fs_cold). Its VGS tracks the
VGS of the integrator's pair and the correction pair at a lower density, so the tails keep about
0.15 V at every corner.

With RRL_EN low, transmission gates tie both integrator inputs and both outputs to VREF and
short the outputs together. Both Cint are then discharged and the correction pair sees no
difference, so only the pair's own mismatch is left, about 0.09 mV sigma at the core's input
against a budget of 0.16 mV sigma, beside the op-amp's 0.78 mV.

### Common mode of the integrator

Two loops hold the integrator's common mode.

- The output's common mode is held at VREF by a common-mode feedback on one finger of the
  integrator's tail. The other three fingers are fixed, so the loop's gain is a quarter of a
  whole tail's, and a 1.5 pF MiM from each output to VSS sets its dominant pole. Without them the
  loop rang at ff_hot (60 to 90 mV peak to peak at both common modes).
- The inputs have no DC path of their own, because they meet only capacitors and switches. The
  leakage of the switches at 125 C would move their common mode out of the pair's range. An input
  common-mode hold compares the inputs' mean with VREF and returns the difference as a current
  into S, which the demodulator shares between IP and IN. Its diodes are twice its output devices,
  which halves the loop's gain, so it stays slower than the output's loop.

The plan placed common-mode feedback at the outputs only. That holds the outputs, but leaves the
inputs to drift with the leakage, so the input hold was added. Its current reaches each input in
turn, as a square wave of its whole value. That value is the leakage (tens of pA), so the square
wave is small, but the test with 5 nA forced into every input sees it. Two other places for the
current were tried on the schematic and dropped:

- two equal outputs, swapped between IP and IN on each phase. Each carries the hold's standing
  current of about 14 nA, and their mismatch is integrated as a triangle. Over 40 mismatch
  samples of `ia_tran` the ripple reached 6.4 mV, and 28 samples exceeded 2 mV;
- two fixed outputs, one into each input, whose mismatch is a DC difference that the loop cancels
  only with a residual triangle of dI T / (2 Cs), about 11 mV peak to peak for 0.5 nA.

## Loop gain

The correction follows the integrator during the whole period, so a period removes the share

    k = 1 - exp(-Gm T Cs / (Cc Cint))

of the offset, with Gm the correction pair's transconductance (difference to difference), T the
chop period (20 us) and Cc the core's Miller capacitor. k is specified in the amplifier's
differential mode, 0.25 to 1 at every corner. `padim rrl specs/rrl.toml` chooses Cint from the
tables so that the greatest k with no offset and the least k at a 3 mV core offset lie about a
chosen centre of 0.6; `doc/rrl_model.md` gives its equations and figures. The equation leaves out
the amplifier's differential loop at the chop frequency, which lowers the triangle that Cs sees by
0.76 to 0.85, so the measured k lies 15 to 21 % below it. The centre therefore lies above the
window's geometric middle (0.5): with the middle, k fell to 0.26 on the schematic with 3 mV of
opposite sign in the two cores at ss_cold.

In common mode each core is a follower, whose output carries the offset as a square wave rather
than a triangle, so Cs senses about a fiftieth of the charge. The common-mode share of the two
cores' offsets settles at that lower gain, over several milliseconds, and cancels at the
differential output.

## Residual ripple

Once settled, each core's triangle is as large, peak to peak, as the difference between its
integrator's two virtual grounds: the integrator's input offset and its output over its gain
(about 110). At the differential output the two cores' triangles subtract. `padim rrl` gives the
integrator's offset sigma from the Pelgrom fit (at most 0.454 mV at sf_cold), so 3 sigma of the
differential triangle is 1.93 mV peak to peak, 0.96 mV peak, against the 2 mV peak of the ripple
rows. A Monte Carlo run of the integrator alone, made for the review of this plan, gave 0.59 mV at
sf_cold (40 samples), so the margin is smaller than the fit says. The gain term follows each core's
own correction, at most 0.7 mV peak to peak for 3 mV.

## Load on the core

Cs joins OUT to a virtual ground, so it loads the core's output with 0.46 pF, and the correction
pair takes 0.25 uA from each folding node. At ff_hot with 3 pF, where the core has least phase
margin, Cs costs about 1.3 degrees and the draw 0.7 degrees. CH2 went down from four fingers to two
a switch to give back about one degree (`doc/core_schematic.md`). The core's sizing holds the draw
but not Cs.

## Results on the schematic

The RRL tests run the bench `benches/ia_rrl.sp` on the amplifier's schematic with the chop clock
of `ia_tran`. RRL_EN rises at 100 us, once the amplifier has settled from its operating point,
and the figures are taken for each of 22 chop periods from 105 us. A source in series with the
gate of M1A forces a core offset. The figures below are from `pytest tests/test_rrl_forced.py
tests/test_rrl_checks.py tests/test_w_cut.py` on this schematic (the forced-offset figures with a
50 ns step limit, which gives the same figures to three digits as the 200 ns of the bench).

### Forced offset

With 3 mV in core 1 only, each core corrects half of it in differential mode and the common-mode
half settles far more slowly. With 3 mV of opposite sign in the two cores, each core corrects its
whole offset in differential mode, where the correction pair's Gm falls most.

| Corner | 3 mV in core 1: ripple, first and last period (mV p-p) | Periods to 2 mV peak | k | +/-3 mV in both: ripple, first and last period (mV p-p) | Periods to 2 mV peak | k |
|---|---|---|---|---|---|---|
| tt | 196.3, 0.66 | 6 | 0.56 to 0.54 | 395.4, 1.05 | 9 | 0.54 to 0.43 |
| ss_cold | 181.1, 0.80 | 6 | 0.54 to 0.52 | 367.2, 1.29 | 11 | 0.50 to 0.34 |
| ss_hot | 159.7, 0.57 | 7 | 0.47 to 0.46 | 322.4, 0.94 | 9 | 0.46 to 0.40 |
| ff_cold | 238.9, 0.80 | 5 | 0.63 to 0.61 | 482.1, 1.35 | 9 | 0.58 to 0.41 |
| ff_hot | 190.1, 0.57 | 5 | 0.56 to 0.55 | 381.4, 0.95 | 8 | 0.54 to 0.48 |
| sf_cold | 209.0, 0.79 | 6 | 0.57 to 0.55 | 421.8, 1.30 | 10 | 0.53 to 0.36 |
| fs_cold | 217.2, 0.77 | 5 | 0.60 to 0.57 | 437.8, 1.22 | 9 | 0.56 to 0.39 |

`tests/test_rrl_forced.py` also runs 0, +/-1.5, -3 and 4.5 mV in core 1, and every case settles
within 20 periods with k inside the window. k is 1 - r(n+1) / r(n) while the ripple r stands ten
times above its floor. At 1.5 mV, where the correction pair's Gm stays near its value at balance,
the first period's k lies 0.79 to 0.85 of padim's k_start. The two cores' corrections differ by
gm1 times the forced offset within 6 % (gm1 from an op run), and with +/-3 mV each core's
correction is gm1 times 3 mV within 6 %. The common-mode share of 3 mV in one core gains 0.012 to
0.017 a period, so it reaches 1 % in 5 to 8 ms.

Without the loop (RRL_EN held low) the same 3 mV gives 0.76 to 0.85 of gm1 Vos / (2 Cc fchop)
at the differential output, with gm1 from an op run and Cc at the corner's MiM value.

### Range, common mode and reset

| Corner | Range after 10 periods (nA) | Input CM off VREF with 5 nA (mV) | Output CM off VREF with 5 nA (mV) | Ripple with 5 nA (mV p-p) | Reset correction (nA) | Offset with the RRL reset, without the RRL (uV) |
|---|---|---|---|---|---|---|
| tt | 524.4 | 27.9 | 14.1 | 1.97 | -0.007 | 2.9, 2.8 |
| ss_cold | 501.4 | 27.7 | 11.3 | 2.22 | -0.261 | 4.8, 2.7 |
| ss_hot | 523.0 | 36.5 | 12.2 | 1.07 | -0.007 | 4.3, 4.2 |
| ff_cold | 526.9 | 21.7 | 18.1 | 3.51 | -0.007 | 1.9, 1.9 |
| ff_hot | 542.4 | 30.0 | 17.1 | 1.63 | -0.004 | 3.4, 3.4 |
| sf_cold | 506.6 | 23.2 | 8.3 | 2.59 | -0.032 | 3.9, 3.6 |
| fs_cold | 520.9 | 25.8 | 20.7 | 2.87 | -0.003 | 1.0, 1.0 |

The range is read with 9 mV of opposite sign forced in the two cores, which asks each for more
than its tail. With 5 nA driven into both inputs of both integrators and 3 mV forced in core 1,
both common modes stay within 50 mV of VREF and the ripple settles within 2 mV peak (1.76 mV at
ff_cold, the most) within 5 to 7 periods. With the 5 nA in core 1 only, the ripple stays at several
mV peak to peak at every corner, because each integrator sees the hold's current as a square wave
of +/-10 nA and only the second core's equal share cancels it. That case is a listed miss of the
test; the real leakage at 125 C is about 200 times smaller. A 2 mV source at one correction
device's gate moves the offset of `core_dc` exactly as much as the same current at M1A's gate
(gm1 times it) does in the core without the RRL, within 0.05 %. Over 40 samples at tt the reset
correction, referred by gm1, has a sigma of 109 uV, against padim's 92 uV and the 160 uV budget.

### The W-cut case

One input device of core 1 with 3.5 um fingers (W cut by 30 %) gives about 12 mV of core offset,
past the RRL's range. `tests/test_w_cut.py` runs the release bench on it at every corner and takes
the chopped offset from the differential output over the last two periods, over a gain of 240.

| Corner | Chopped offset (uV) | Ripple, half of peak to peak (mV) | Outputs over the last five periods (V) |
|---|---|---|---|
| tt | +16.1 | 263.2 | 0.455 to 0.741 |
| ss_cold | +22.1 | 236.0 | 0.472 to 0.727 |
| ss_hot | +2.2 | 237.6 | 0.464 to 0.729 |
| ff_cold | +17.4 | 272.6 | 0.453 to 0.744 |
| ff_hot | +3.9 | 267.3 | 0.450 to 0.746 |
| sf_cold | +14.0 | 231.8 | 0.472 to 0.724 |
| fs_cold | +33.3 | 273.7 | 0.455 to 0.748 |

The plan expected the output to clip and the chopped offset to move far past 20 uV. Neither
happens on the schematic. The RRL takes out up to its range, and the rest leaves a triangle of
about 0.15 V a side around the common mode, which stays inside the swing, while the chopper
removes most of the static offset. The chopped offset row catches the cut only at ss_cold and
fs_cold. The ripple catches it at every corner. Both misses stay listed in `tests/test_w_cut.py`,
and the design is not changed to catch the fault. `ia_tran` itself, run on the cut at every corner
while the design was settled, gave +11.0 uV at tt and +19.1 uV at ss_cold, so the residue depends on
the timing of the bench and lies close to the row at the cold corners.

### The amplifier's rows

`signoff run signoff/chopper_ia.toml` simulates the locked rows on the schematic while the cells
are not drawn (2026-12-21, this schematic, `ia_tran` at its 100 ns step limit):

| Row | Limit | Schematic with the RRL | Schematic without the RRL |
|---|---|---|---|
| `gain`, `gain_mc` | 237.6 to 242.4 | 239.53 to 240.17 at the corners, 239.52 to 240.49 over 40 samples | 239.15 to 239.91, 239.22 to 240.04 |
| `chopped_offset_mc` | mean +/- 3 sigma within +/- 20 uV | -9.05 to +8.89 uV | -37.2 to +30.8 uV |
| `ripple_mc` | at most 2 mV in every sample | at most 1.11 mV (sample 33) | up to 98.4 mV, 38 samples past 2 mV |
| `cmrr_mc` (stretch) | at least 100 dB | at least 108.6 dB | 97.1 dB in one sample |
| `supply_current` | at most 50 uA | at most 40.49 uA (ff_hot), 38.94 uA over 40 samples | at most 35.4 uA |
| `phase_margin` | at least 52 degrees | 52.5 degrees at ff_hot with 3 pF | 53.8 degrees |

The RRL removes the chopped offset's miss, whose cause was not found before: the ripple of each
sample's own core offsets left a residue in the plateau's average. The phase margin lost 1.3
degrees to the RRL's load and CH2's change (`doc/core_schematic.md`).

## Run time

One `ia_tran` run at tt on one core took 45.9 s with the RRL and 16.3 s with its draw as two ideal
sinks instead (2026-12-21, on this machine, with the step limit of 50 ns that the bench then held),
so the RRL adds about 30 s, 2.8 times, to every run. With the bench's present 100 ns a run takes
31 s (`doc/ia_tran.md`).
The release bench runs 545 us with a 200 ns step limit and takes about 13 s; with 50 ns it gave the
same figures to three digits in 21.5 s. The CI budget (`doc/ci_budget.md`)
counts 47 runs of `ia_tran` in `signoff run` and the RRL tests.
