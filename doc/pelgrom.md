# Pelgrom coefficients

padim predicts the offset of a matched pair from three coefficients of each device: A_VT for the
threshold voltage, A_beta for the current factor, and the correlation rho of the two. You get them
with

    make pelgrom     # runs padim pelgrom and writes sizing/pelgrom.toml and build/plots/pelgrom.png

`sizing/pelgrom.toml` is committed, and `.ci/run` regenerates it into `build/pelgrom/` and
compares the two files (`make pelgrom-check`), so a change of the kit, ngspice or the fit shows.

## How they are measured

Pairs of identical devices are simulated with the kit's `tt_mm` section at 27 C, -40 C and 125 C,
200 pairs at each of five sizes:

| W / L (um) | Fingers | W L (um2) |
|---|---|---|
| 1 / 0.5 | 1 | 0.5 |
| 2 / 1 | 1 | 2 |
| 5 / 1 | 2 | 10 |
| 5 / 1 | 8 | 40 |
| 5 / 1 | 40 | 200 |

The 400 devices of one size are separate instances in one deck, so each draws its own mismatch,
and every run has a fixed seed of its own (from 20261220). Each device line gives `mult` equal to
`m`, because the kit's lvt subcircuits divide the VT mismatch by sqrt(l w mult) and ignore `m`.
A device of m fingers without `mult` draws a sigma sqrt(m) times too large, which
`tests/test_mismatch.py` shows with m = 8. One deck holds one size, because ngspice's set-up time
grows with the square of the number of instances (2000 instances took 130 s, 400 took 14 s).

A nominal run of each size in the `tt` section first gives ID(VGS) at |VDS| = 0.9 V on a 2 mV
grid. The two gate voltages of the solve are where the nominal gm/ID falls to 12 (moderate
inversion) and to 6 (strong inversion). Each sample's dVT and dbeta/beta are solved exactly from
its two currents, ID = (1 + dbeta/beta) ID_nominal(VGS - dVT) at both points, with ln ID_nominal as
a cubic spline. The linear form dID/ID = dbeta/beta - (gm/ID) dVT is not used, because at 0.5 um2
the pfet pair sigma is near 22 mV and the linear form puts a one-signed residue into dbeta/beta.
The pair differences of dVT and dbeta/beta give sigma at each size.

A_VT and A_beta are fitted through the origin against 1/sqrt(W L). Each sigma is weighted by its
standard error, taken from the fitted line as A / sqrt(W L) / sqrt(2 (n - 1)), because weights from
the measured sigmas favour the low draws and pull A down. The 95 % interval is 1.96 standard errors
where the residuals scatter no more than the sampling error. Where they scatter more, the standard
error is scaled by the square root of the reduced chi-square and Student's t with four degrees of
freedom is taken. On 400 synthetic sets of known coefficients the interval held the true A_VT in
96.8 % of them, and the mean A_VT lay 0.11 % low (`tests/test_mismatch.py`). rho is the correlation
of dVT and dbeta/beta over all sizes, each sample scaled by sqrt(W L).

## Figures

The table is from `padim pelgrom --workers 6 --plot build/plots/pelgrom.png` on 2026-12-20:
36 ngspice runs (6 nominal, 30 of 400 instances) in 106.5 s on six workers. The same runs took
308.6 s on two cores (`taskset -c 0,1 padim pelgrom --workers 2`, with an earlier weighting of the
fit that changes no run). In `.ci/run` on a fresh clone, `make pelgrom-check` took 264 s and 293 s
on two cores in two runs. A_VT and A_beta are for a pair, so sigma(dVT) = A_VT / sqrt(W L). The card
value is sqrt(2) times `sw_mm_vth0` of the device, read from the kit's `models_global.spice`.

| Device | Temperature | A_VT (mV um), 95 % interval | Card A_VT (mV um) | A_beta (% um), 95 % interval | rho |
|---|---|---|---|---|---|
| `nfet_01v8_lvt` | 27 C | 7.50 (6.81 to 8.18) | 7.72 | 0.133 (0.080 to 0.186) | -0.961 |
| `nfet_01v8_lvt` | -40 C | 7.43 (7.10 to 7.75) | 7.72 | 0.161 (0.110 to 0.212) | -0.973 |
| `nfet_01v8_lvt` | 125 C | 7.37 (6.65 to 8.08) | 7.72 | 0.131 (0.073 to 0.190) | -0.968 |
| `pfet_01v8_lvt` | 27 C | 15.27 (14.25 to 16.29) | 15.40 | 1.950 (1.707 to 2.192) | +0.998 |
| `pfet_01v8_lvt` | -40 C | 15.18 (14.20 to 16.17) | 15.40 | 2.023 (1.685 to 2.362) | +0.997 |
| `pfet_01v8_lvt` | 125 C | 15.43 (14.75 to 16.11) | 15.40 | 1.829 (1.675 to 1.983) | +0.999 |

Every interval of A_VT holds the card's value. The residual of each size is printed by the run and
stored in the file. For A_VT it stays within 11 %, about twice the 5 % standard error of a sigma
from 200 pairs. The nfet's A_beta is small and does not follow 1/sqrt(W L) well, because the
0.5 um2 size has L = 0.5 um and the others L = 1 um or more.

The kit's lvt cards carry only a VT mismatch term, yet the pfet shows a beta term that moves with
dVT (rho near +1). Its VTH as ngspice reports it moves by the card's value, but its mobility
follows the threshold shift, so at a forced current the VGS mismatch falls as the current density
rises. The nfet's beta term is about twenty times smaller.

## The current-mismatch model

For a pair at gm/ID and area W L, padim takes

    sigma(dID/ID)^2 = (gm/ID)^2 sigma_VT^2 + sigma_beta^2 - 2 rho (gm/ID) sigma_VT sigma_beta
    sigma(dVGS) = sigma(dID/ID) / (gm/ID)

with sigma_VT = A_VT / sqrt(W L) and sigma_beta = A_beta / sqrt(W L), from
`padim.mismatch.current_sigma` and `vgs_sigma`. Two second simulations hold the model, both in
the tests of `make test` with fixed seeds. The first is 300 diode-connected pairs of 5 um / 1 um at
a forced current, one deck for each device and density at tt 27 C, with gm/ID from the tt27 table.
The second is the 200-sample run of the input pair's offset bench (48 fingers of 5 um / 1 um a
device, gm/ID 27.6 from the table).

| Pairs | gm/ID | sigma(dVGS) simulated | From the fit | From the card alone |
|---|---|---|---|---|
| nfet, 0.02 uA/um | 26.3 | 3.258 mV | 3.376 mV | 3.451 mV |
| nfet, 5 uA/um | 9.64 | 3.396 mV | 3.413 mV | 3.451 mV |
| pfet, 0.02 uA/um | 18.7 | 5.933 mV | 6.362 mV | 6.887 mV |
| pfet, 5 uA/um | 4.96 | 4.604 mV | 5.078 mV | 6.887 mV |
| Input pair, 240 um2 | 27.6 | 0.506 mV | 0.487 mV | 0.498 mV |

The figures are from `pytest -s tests/test_mismatch.py tests/test_input_pair.py` on 2026-12-20
with the committed coefficients. The pfet at 5 uA/um lies 9.3 % under the fit, near the 10 %
limit; three other seeds gave 4.92, 5.00 and 5.20 mV. The card alone over-predicts the strongly inverted pfet by a third, and the fit brings it
within 10 %. A test that fails here stays as a listed miss in `signoff/pending`.
