# Ripple-reduction loop model

Each core of the amplifier carries its own ripple-reduction loop (RRL), drawn in `netlist/rrl.spice`.
The sense capacitor Cs (XCS) couples the core's output ripple to the demodulator (XD1N, XD1P, XD2N, XD2P), the
fully differential integrator (XI1 and XI2 with the stacked pfet loads XLN1 to XLN4 and XLP1 to XLP4,
integrating into XCI1 and XCI2) holds the demodulated charge, and the correction pair XX1 and XX2
steers current between the core's folding nodes FA and FB until the core's offset is cancelled.
padim sizes the loop from the lookup tables at the seven corners of `specs/core.toml`:

    padim rrl specs/rrl.toml      # or `make rrl`; writes sizing/rrl.toml

`specs/rrl.toml` holds the fixed sizes and bias points, the window of the loop gain and the rows.
The core's gm1, Cc and offset come from the committed core sizing, `sizing/core.toml`, through the
core model at each corner, and fchop and the correction pair's current (fold_draw) from its spec.
The run takes about 10 s on two threads, most of it opening the tables. `make rrl-check` rebuilds the
file into `build/rrl/` and compares it with the committed one.

## Equations

I_c is fold_draw (0.25 uA a device), gm1 and Cc are the core's at the corner, and every gm and
gm/ID is read from the tables at the device's own current density. Mismatch takes the Pelgrom fit
of `sizing/pelgrom.toml` at the corner's temperature, as the core model does.

| Figure | Equation |
|---|---|
| gm_start_us | gm of one correction device at I_c |
| gm_3mv_us | Gm = 2 / (1/gm_a + 1/gm_b), the devices at I_c + dI/2 and I_c - dI/2, with dI = gm1 core_offset (difference_3mv_na); Gm is 0 where dI is not below the range |
| k_start, k_3mv | 1 - exp(-Gm T Cs / (Cc Cint)) at dI = 0 and at gm1 core_offset, T = 1/fchop, the share of the core's offset that one chop period corrects, because the correction follows the integrator through the whole period |
| cs_ff, cint_ff | a MiM square of side s at the corner, C = (mim_p + mim_q s)^2 fF from `build/tables/passives.toml` |
| range_na | I_a - I_b where I_a + I_b = 2 I_c and VGS_a - VGS_b = swing, solved on the table's ID(VGS) at the correction device's L, VDS and VSB |
| correction_mv | sigma(dVGS) of the correction pair at its gm/ID and area, times gm_start over gm1 |
| offset_total_mv | root sum of squares of the core's offset sigma (core_offset_mv) and correction_mv |
| load_gm_id | gm/ID of a stack of n fingers at current I, taken as one finger (L = 8 um) at n I, because the inversion coefficient scales with L |
| sigma_int_mv | root sum of squares of the pair's sigma(dVGS) and the loads' sigma(dVGS) over n W L, referred by gm_load / gm_pair |
| ripple_pp_mv, ripple_peak_mv | 3 sqrt(2) sigma_int peak-to-peak and half of it peak, at the amplifier's differential output |
| integrator_gain | gm_pair / gds_pair |

The residual triangle of each core is peak-to-peak equal to its integrator's input offset, and the
differential output holds the difference of two cores, hence the factor sqrt(2).

The lookups use fixed bias points rather than a node solution:

| Devices | \|VDS\| (V) | \|VSB\| (V) | Current |
|---|---|---|---|
| XX1, XX2 | 0.5 | 0.15 | I_c each |
| XI1, XI2 | 0.42 | 0.2 | 0.4 uA each |
| each finger of XLN1 to XLN4, XLP1 to XLP4 | 0.3 | 0 | 0.4 uA |

Where the lower correction device would need a VGS below the grid's foot (0 V) to solve the range,
its current is taken as the one at 0 V. The range is then given as 2 I_c - 2 I(0 V), the least that
it can be.

## What the model leaves out

- The loads' gds in the integrator's gain, which therefore reads high.
- The integrator's finite gain and leakage in the loop gain, which takes an ideal integrator.
- The amplifier's differential loop at the chop frequency, which lowers the triangle that Cs sees by
  0.76 to 0.85 on the schematic, so k in ngspice lies 15 to 21 % below k_start (`tests/test_rrl_forced.py`).
- The demodulator's on-resistance, charge injection and clock feedthrough, and the parasitic
  capacitance of nodes S, IP and IN that shares the charge of Cs.
- The offsets of the output common-mode feedback, the input common-mode hold and the reset switches.
- Any node solution of the loop. The bias points above are fixed over corners, and the correction
  pair's tail is taken as exactly 2 I_c.
- Noise of the loop, and the loop's settling from a large offset, which k_3mv describes only at the
  operating point of a 3 mV correction.

No constant of the model is fitted to ngspice results.

## Choice of sizes

padim chooses three sizes within the ranges of `[choice]` in `specs/rrl.toml`:

1. The correction pair's fingers, the least count whose correction_mv meets its row at every corner.
2. The integrator pair's fingers, the least even count whose sigma_int_mv meets its row at every
   corner.
3. The Cint side in whole um, so that the geometric mean of the greatest k_start and the least k_3mv
   lies nearest, on a log scale, to the spec's centre (0.6). The centre lies above the window's
   geometric middle (0.5), because the amplifier's differential loop, which the model leaves out,
   lowers k on the schematic.

A count range in which no count meets its row ends the run with an error that gives the least
figure reached. Both ends of the loop gain must lie inside the window, and every row is judged at
every corner. `sizing/rrl.toml` lists each missed row as a `[[miss]]` table.
`tests/test_rrl_model.py` fails when `netlist/rrl.spice` draws other sizes than the sizing file.

## Sizes and predictions

From `padim rrl specs/rrl.toml` (`make rrl`), as `sizing/rrl.toml` holds it:

| Item | Size |
|---|---|
| Cs (XCS) | 15 um square, fixed |
| Cint (XCI1, XCI2) | 48 um square |
| Integrator pair (XI1, XI2) | 10 x 5 um / 8 um a side |
| Loads (XLN1 to XLN4, XLP1 to XLP4) | 4 x 5 um / 8 um in series a side, fixed |
| Correction pair (XX1, XX2) | 1 x 5 um / 4 um a side |

| Corner | k_start | k_3mv | Range (nA) | Correction (mV) | Core offset (mV) | Total offset (mV) | sigma_int (mV) | Ripple, peak (mV) | Integrator gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.691 | 0.532 | 499.99 | 0.0916 | 0.689 | 0.695 | 0.431 | 0.915 | 42.0 |
| ss_cold | 0.700 | 0.463 | 500.00 | 0.0895 | 0.672 | 0.677 | 0.450 | 0.954 | 41.1 |
| ss_hot | 0.586 | 0.495 | 499.88 | 0.0944 | 0.695 | 0.702 | 0.422 | 0.894 | 42.4 |
| ff_cold | 0.778 | 0.524 | 500.00 | 0.0876 | 0.682 | 0.688 | 0.434 | 0.921 | 41.1 |
| ff_hot | 0.669 | 0.571 | 499.88 | 0.0934 | 0.709 | 0.715 | 0.410 | 0.869 | 42.4 |
| sf_cold | 0.739 | 0.482 | 500.00 | 0.0875 | 0.648 | 0.654 | 0.454 | 0.964 | 41.1 |
| fs_cold | 0.738 | 0.501 | 500.00 | 0.0897 | 0.710 | 0.716 | 0.427 | 0.906 | 41.1 |
| Row | 0.25 to 1 | 0.25 to 1 | at least 450 | at most 0.16 | | | at most 0.47 | at most 2 | |

The greatest k_start (0.778 at ff_cold) and the least k_3mv (0.463 at ss_cold) have a geometric
mean of 0.600, against the spec's centre of 0.6. Eight integrator fingers a side would leave
sigma_int above 0.47 mV at sf_cold, where the loads' term is largest.
