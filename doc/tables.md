# Lookup tables

padim sizes transistors by gm/ID from lookup tables of the two devices that the amplifier uses,
`sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`. A table holds one device at one
corner and one finger width. It is built by a single batch ngspice run, in which one device of each
length of the grid sits behind its own drain source. The deck loads the corner's section of the
kit's combined model library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`) as that
section's own `.param` and `.include` lines, which `padim.kit.model_section` reads from the library
at run time. The quantities are stored for one finger
(nf = 1) of the table's width, and a lookup multiplies currents, conductances, capacitances and
noise by the number of fingers that you give.

## What a table holds

The DC quantities are stored on a four-dimensional grid. Voltages are signed as the device sees
them, so the pfet's grid runs from 0 V to negative voltages.

| Axis | `nfet_01v8_lvt` | `pfet_01v8_lvt` |
|---|---|---|
| L (um) | 35 values from 0.15 to 8 | 25 values from 0.35 to 8 |
| VGS (V) | 0 to 1.2 in steps of 25 mV (49 values) | 0 to -1.2 in steps of 25 mV |
| VDS (V) | 25 mV to 1.2 V in steps of 25 mV (48 values) | -25 mV to -1.2 V in steps of 25 mV |
| VSB (V) | 0 to 0.4 in steps of 50 mV (9 values) | 0 to -0.4 in steps of 50 mV |

The L values are in `padim/kit.py`. The kit's models are binned in L, and ngspice, as padim runs
it, puts an L that lies on a bin edge into the lower bin; the models jump at the edge (the nfet's
gds by about 15 % at 2 um). Each grid therefore holds every edge twice, on the edge and one 5 nm
step above it. Below 1 um no step is wider than a factor of 1.2, and more steps stand where the
models bend, for example the nfet just above 2 um. The design allows no pfet shorter than
0.35 um, so the pfet grid begins there.

The sweep runs VDS from 0, and the table drops VDS = 0, because currents are interpolated in
their logarithm and cannot be interpolated through the zero current there.

Noise is stored on a coarser grid: every L of the DC grid, VGS from 0.2 V to 1.2 V in steps of
0.1 V (negated for the pfet), at |VDS| = 0.6 V and VSB = 0. At each point ngspice computes the
drain current noise from 1 Hz to 10 GHz, one point a decade. padim splits the spectrum into a
thermal floor and a flicker part. The floor is the least density from 100 Hz up, because in weak
inversion the density rises again above about 100 MHz through the device capacitances. The slope
of the flicker part comes from the densities at 1 Hz and 10 Hz, because the kit's flicker noise does
not fall exactly as 1/f. The thermal part is the floor less what the flicker part still adds at
the floor's frequency, and the flicker part is the density at 1 Hz less the thermal part. If either part comes out zero or negative at any point, the build fails
with an error that names the point and the three densities.

| Array | Shape | Contents |
|---|---|---|
| `ID` | L, VGS, VDS, VSB | drain current magnitude (A) |
| `GM`, `GDS`, `GMB` | L, VGS, VDS, VSB | transconductance, output conductance, body transconductance (S) |
| `VTH`, `VDSAT` | L, VGS, VDS, VSB | threshold and saturation voltage (V), as ngspice reports them |
| `CGG`, `CGS`, `CGD`, `CDD` | L, VGS, VDS, VSB | intrinsic capacitances (F), with CGS and CGD as magnitudes |
| `CDG`, `CDS`, `CSG`, `CSD`, `CSS` | L, VGS, VDS, VSB | intrinsic trans-capacitances dQi/dVj (F) with their signs as ngspice gives them, the bulk held |
| `CGDO`, `CGSO` | L, VGS, VDS, VSB | gate-drain and gate-source overlaps (F), which the intrinsic ones leave out |
| `CJD`, `CJS` | L, VGS, VDS, VSB | drain and source junctions to the bulk (F) |
| `STH` | L, noise VGS | thermal drain current noise (A2/Hz) |
| `SFL` | L, noise VGS | flicker drain current noise at 1 Hz (A2/Hz) |

The tables exist at the 15 corners of the five processes (tt, ss, ff, sf, fs) and three
temperatures (-40, 27 and 125 C), named `tt27`, `ss-40`, `ff125` and so on, and at finger widths
of 1, 2 and 5 um. The kit's model bins change at 0.42, 0.55, 1, 3, 5 and 7 um of width, so a table
is valid only at its own finger width, and padim refuses any other width.

## File name and header

A table is one compressed NumPy file named `<device>_<corner>_w<width>.npz`, for example
`nfet_01v8_lvt_tt27_w5.npz`. Besides the arrays, the file holds a JSON string `header`:

| Key | Contents |
|---|---|
| `kit`, `device`, `model`, `polarity` | `sky130A`, the short device name, the kit's subcircuit, +1 for an nfet and -1 for a pfet |
| `corner`, `process`, `temp` | the corner name, its process and its temperature in C |
| `finger_w` | finger width in um |
| `ngspice` | the ngspice version that built the table |
| `command` | the `padim tables` command line |
| `runs`, `seconds` | ngspice runs (always 1) and the time of the run and of reading its raw files |
| `grid` | the axes `L`, `VGS`, `VDS`, `VSB`, `NOISE_VGS` and `NOISE_VDS`, signed as the device sees them |

You can read the header of a table with `Table(path).header`.

## Building the tables

`padim tables` builds tables with one ngspice process per worker. Without options it builds the
whole set of 2 devices, 15 corners and 3 finger widths (90 tables) into `build/tables`, with as
many workers as the process has cores to run on (`os.sched_getaffinity`, which `taskset` narrows). Each table gets its own run folder below
`build/runs/tables`, which keeps the deck (`sweep.sp`), the ngspice log and the raw files.

    build/venv/bin/padim tables
    build/venv/bin/padim tables --devices nfet_01v8_lvt --corners tt27 ss-40 --widths 5 --workers 2

| Option | Default | Meaning |
|---|---|---|
| `--devices` | both devices | devices to build |
| `--corners` | all 15 corners | corners to build |
| `--widths` | 1 2 5 | finger widths in um |
| `--out` | `build/tables` | folder of the `.npz` files |
| `--work` | `build/runs/tables` | folder of the run folders |
| `--workers` | the cores the process may use | ngspice processes at once |
| `--kit` | `sky130A` | the kit below `$PDK_ROOT` |

The Makefile sets up the Python packages in `build/venv` first (`make setup`) and then builds into
`build/tables`:

| Target | Tables |
|---|---|
| `make tables` | the whole set, 90 tables, and the passives file |
| `make tables-ci` | 28 tables, both devices at 1 and 5 um at the seven sizing corners (`tt27`, `ss-40`, `ss125`, `ff-40`, `ff125`, `sf-40`, `fs-40`), and the passives file |

Each call builds its tables again, even if they exist. `make test` runs `make tables-ci` before the
tests and passes the folder to them as `PADIM_TABLES`.

## Looking up values

`open_table` opens the table of one device, corner and finger width, and `Table.lookup` returns a
quantity at a bias point. You give L and VDS, VSB if it is not 0, and either VGS or a target gm/ID
(`GM_ID`). Besides the stored arrays, `lookup` derives `GM_ID`, `GM_GDS`, `ID_W` (current per um of
finger width), `FT` (GM / 2 pi CGG) and `GMB_GM`. `Table.lookup_vgs` returns the VGS at a gm/ID on
the branch above the gm/ID peak, or at a current density `ID_W`. Any argument can be an array,
and a point outside the grid raises `TableError`. `TableSet` opens one device and finger width at
the corners that you name, or at every corner present in the folder, and its lookups return a
dictionary by corner. `TableSet.slowest` names the corner that needs the largest |VGS| for a
current density.

ID, GM, GDS, GMB and the capacitances that keep one sign are interpolated linearly in their
logarithm, the trans-capacitances and the other quantities linearly, and L on a logarithmic axis. The example reads the operating point of one device of the
input pair (48 fingers of 5 um at L = 1 um, 3 uA):

```python
from padim.table import open_table, TableSet

table = open_table("build/tables", "nfet_01v8_lvt", "tt27", 5)
vgs = table.lookup_vgs(ID_W=3e-6 / 48 / 5, L=1.0, VDS=0.3)
gm = table.lookup("GM", L=1.0, VGS=vgs, VDS=0.3, fingers=48)
gm_id = table.lookup("GM_ID", L=1.0, VGS=vgs, VDS=0.3)
print(f"VGS = {vgs:.3f} V, gm = {gm * 1e6:.1f} uS, gm/ID = {gm_id:.1f} /V")

corners = TableSet("build/tables", "nfet_01v8_lvt", 5)
print(corners.slowest(L=1.0, ID_W=3e-6 / 48 / 5, VDS=0.3))
```

Run on 2026-12-20 on the whole set of the performance run below (`build/perf/all6`), it printed
`VGS = 0.353 V, gm = 80.8 uS, gm/ID = 26.9 /V`, and `slowest` named `fs-40`, where the
same current needs 0.451 V.

## Accuracy

The figures below are from `tests/test_tables.py` in a run of `.ci/run` on a fresh clone of commit
`2a8d959` on 2026-12-20, on the tables of `make tables-ci`. The off-grid points are fixed: each L
at the geometric middle of two neighbouring grid values (leaving out the 5 nm steps above bin
edges), nine values of VGS, nine of VDS and four of VSB, each between two grid values. One ngspice
run on the same model library computes every point with a device of its own.

| Device, corner | Points | ID median, largest | GM median, largest | GDS median, largest |
|---|---|---|---|---|
| `nfet_01v8_lvt` `tt27` | 252 | 0.33 %, 1.82 % | 0.37 %, 1.90 % | 0.39 %, 2.53 % |
| `nfet_01v8_lvt` `ss-40` | 252 | 0.45 %, 2.39 % | 0.41 %, 2.29 % | 0.42 %, 2.80 % |
| `nfet_01v8_lvt` `ff125` | 252 | 0.26 %, 1.27 % | 0.28 %, 1.36 % | 0.31 %, 2.42 % |
| `pfet_01v8_lvt` `tt27` | 171 | 0.10 %, 0.75 % | 0.12 %, 0.87 % | 0.18 %, 1.82 % |
| `pfet_01v8_lvt` `ss-40` | 171 | 0.23 %, 4.26 % | 0.23 %, 1.38 % | 0.28 %, 2.47 % |
| `pfet_01v8_lvt` `ff125` | 171 | 0.05 %, 0.67 % | 0.08 %, 0.75 % | 0.11 %, 1.25 % |

The test holds the median to 1 % and the largest error to 5 %. In the same run, at 1 nA/um and
L = 1 um at `tt27`, the table's gm/ID was 29.26 /V for the nfet and 23.69 /V for the pfet, against
1/(n UT) = 29.24 /V and 23.68 /V with n taken from the slope of the table's ID; at 1 uA/um the table
gave VGS = 0.5416 V and -0.6404 V, against 0.5413 V and -0.6401 V from ngspice with 5 uA forced into
one 5 um device.

## Limits of the tables

Note the following when you read values near the edges of the grid.

- A point below |VDS| = 25 mV is outside the grid and raises `TableError`. Between 25 mV and
  50 mV a device in deep triode carries a current nearly proportional to VDS, and a linear
  interpolation of its logarithm gives at 37.5 mV the factor sqrt(2) = 1.414 in place of 1.5 over
  the value at 25 mV, that is about 6 % too little current (a calculation, not a run). Read a
  switch's on-resistance from a simulation, as the `ch1_ron` bench of the input chopper does.
- `STH` and `SFL` exist only at |VDS| = 0.6 V and VSB = 0, and a noise lookup at any other VDS or
  VSB raises `TableError`.
- An L between a bin edge and the point 5 nm above it lies between the two models and off the
  5 nm layout grid; the interpolation there has no meaning.
- The tables hold devices written with nf = 1, and the number of fingers multiplies them, as for
  `m` parallel devices, which is how the project's netlists write fingers. A device written with
  nf = 4 misses the 5 um tables by 15 % (nfet gds) to 20 % (pfet gds), because ngspice in its
  default mode bins it by its whole W (`tests/test_tables.py`, the three tests marked xfail). This
  stands open in `signoff/pending` as `padim:tables:nf_devices`.

## Passives at each corner

The core's compensation is a MiM capacitor Cc (`sky130_fd_pr__cap_mim_m3_1`) and a nulling
resistor Rz (`sky130_fd_pr__res_high_po_0p69`). The kit's process sections (ss, ff and so on) hold
resistors and capacitors at nominal, while the locked corners of `signoff/chopper_ia.limits.toml`
put ss with res and cap high and ff with both low. `padim.kit.corner_section` returns the model
lines of a process section with its own resistor and capacitor sections, for example
`corner_section("ss", res="high", cap="high")`. It swaps the section's nominal
`parameters_res_nom.spice`, `parameters_cap_nom.spice` and `rescap/res_typical__cap_typical*.spice`
includes for those of the sections asked for, and with `mismatch=True` it starts from the `_mm`
section. It refuses a section name other than `nom`, `high` and `low`, a process section without
the nominal includes and a missing file. At tt with res and cap high (or low) its lines equal the
kit's own `hh` and `ll` sections, and a run of both devices prints the same digits as `.lib hh`.

`padim passives` makes one ngspice run at every locked corner and writes the coefficients of both
devices to `build/tables/passives.toml`. `make tables-ci` builds the file after the tables, and
`make passives` builds it alone, in about 1 s.

    build/venv/bin/padim passives --limits signoff/chopper_ia.limits.toml --out build/tables/passives.toml

| Device | Sizes run | Measurement | Form |
|---|---|---|---|
| `sky130_fd_pr__res_high_po_0p69` | L = 10 um and 80 um | DC current with 1 mV across at a 0.6 V common mode, body on 0 | R(L) = `res_r0` + `res_r1` L |
| `sky130_fd_pr__cap_mim_m3_1` | squares of 10 um and 30 um | imaginary part of the admittance at 1 MHz | sqrt(C / fF) = `mim_p` + `mim_q` s |

Both forms are those of the kit's models, so the two sizes give the two coefficients exactly. The
file also holds the measured values of each corner. In Python you read a drawn device's value at a
corner:

```python
from padim import passives

values = passives.load("build/tables/passives.toml")
passives.capacitance(values, "ss_hot", 30, 30, mult=5)   # F, five 30 um x 30 um plates
passives.resistance(values, "ff_cold", 70.5)             # Ohm, one unit of L = 70.5 um
```

These gave 10.200 pF and 28.40 kOhm. A plate with w unequal to l takes the kit's form
C = ca (w + dw)(l + dw), with ca = `mim_q`^2 and dw = `mim_p` / `mim_q`. `load` refuses a missing
or garbled file, a missing corner and a missing or non-numeric key.

Note that ngspice 45 drops `m` on an instance of `sky130_fd_pr__res_high_po_0p69` when no instance
of `sky130_fd_pr__res_high_po` itself in the deck carries `m`, so that `mult=2 m=2` simulates one
unit. Write parallel resistor units as instances of their own, as `netlist/feedback_array.spice`
does. `m` on the MiM capacitor is applied.

The ratios below are against tt at 27 C, from `make passives` on 2026-12-20. At tt a unit of
L = 10 um measured 5.2355 kOhm, one of 80 um 38.2038 kOhm, and squares of 10 um and 30 um
0.20605 pF and 1.81805 pF.

| Corner | Process, temperature | res, cap | R, 10 um | R, 80 um | C, 10 um | C, 30 um |
|---|---|---|---|---|---|---|
| `ss_cold` | ss, -40 C | high, high | 1.0903 | 1.0889 | 1.1360 | 1.1220 |
| `ss_hot` | ss, 125 C | high, high | 1.1833 | 1.1886 | 1.1360 | 1.1220 |
| `ff_cold` | ff, -40 C | low, low | 0.8450 | 0.8419 | 0.8734 | 0.8844 |
| `ff_hot` | ff, 125 C | low, low | 0.9168 | 0.9190 | 0.8734 | 0.8844 |
| `sf_cold` | sf, -40 C | nom, nom | 0.9737 | 0.9718 | 1.0000 | 1.0000 |
| `fs_cold` | fs, -40 C | nom, nom | 0.9737 | 0.9718 | 1.0000 | 1.0000 |

The MiM model has no temperature coefficient, so its ratio depends on the cap section alone. The
ratio lies further from 1 for a small plate, where the edge term dw weighs more. The resistor's
body follows temperature and its heads do not. The ss and ff sections also shift the poly width
(`sw_polycd`, +5.5 nm at ss and -5.5 nm at ff), which widens the 0.69 um body by 0.011 um at ss and
narrows it by as much at ff. The resistor's ratios at ss_hot and ff_cold therefore lie about 1.6 %
nearer to 1 than those of tt devices with the same res section and temperature (1.2075 and 0.8285
at L = 80 um). `tests/test_passives.py` compares a third size at ss_hot (a 20 um x 45 um plate with
mult = 2, a unit of 105 um and two parallel units of 33 um) with a direct ngspice run, and every
value agrees within 0.0001 %.

## Performance

The figures below were measured on 2026-12-20 in a worktree of the project at commit `2a8d959`
(the grid above), after `make setup`. The tables built were not committed.

| Machine | |
|---|---|
| CPU | Intel(R) Xeon(R) Processor @ 2.00GHz, 8 cores (`nproc` 8), KVM guest |
| Memory | 24 682 344 kB, no swap |
| Software | Linux 6.18, ngspice-45, Python 3.11.7, numpy 2.4.6, scipy 1.17.1, spicelib 1.6.4 |

A run of `.ci/run` held cores 0 and 1 throughout, so every run here was held by `taskset` to
cores from 2 to 7, and the 1-minute load average from `uptime` before a run is given. The peak
memory is the maximum resident set size from `/usr/bin/time -v`, which is that of the largest
process.

### One table

    taskset -c 2 /usr/bin/time -v build/venv/bin/padim tables --devices nfet_01v8_lvt --corners tt27 --widths 5 --workers 1 --out build/perf/one --work build/perf/runs

| Figure | Value |
|---|---|
| Load before the run | 6.67 |
| Wall time, three runs | 24.6 s, 29.9 s and 26.9 s |
| Peak memory | 147 156 kB (ngspice) |
| ngspice runs | 1 |
| DC points | 21 609 a VSB (49 VGS x 49 VDS, VDS = 0 included), 9 VSB, each for 35 devices |
| Noise analyses | 385 (11 VGS x 35 L), 11 frequencies each from 1 Hz to 10 GHz |
| `.npz` file | 23 689 913 bytes |
| Run folder | 61 206 971 bytes, 398 files |

The same command for `pfet_01v8_lvt` (25 devices, 275 noise analyses) took 22.5 s with a peak of
124 248 kB and wrote a file of 16 772 009 bytes. The ngspice run takes most of the time. These
figures were measured on a copy of the deck that the first run wrote
(`build/perf/runs/nfet_01v8_lvt_tt27_w5/sweep.sp`), in a folder of its own, on core 2:

| Step | Command | Wall time | Peak memory |
|---|---|---|---|
| The whole deck | `/usr/bin/time -f "%e s %M kB" ngspice -b sweep.sp` | 20.4 s | 147 120 kB |
| The DC sweeps alone | the deck cut before the noise analyses, `ngspice -b dc_only.sp` | 19.3 s | 146 876 kB |
| The netlist and one `op` | the deck with `op` as its only analysis, `ngspice -b load_only.sp` | 6.7 s | 79 068 kB |
| Reading the raw files | `padim.sweep.read_runs` on the run folder, timed with `time.perf_counter` | 0.74 s | |
| Writing the `.npz` | `numpy.savez_compressed` of the arrays | 1.8 s | |

About 6.7 s of a table went to loading the model library and one operating point, about 12.5 s to
the nine DC sweeps and about 1 s to the noise analyses. Those runs loaded the kit with `.lib`, which
makes ngspice read every section of the library. Since the deck holds the section's own lines, the
same steps, run on core 0 on 2026-12-20 at a load of 4.4 with other runs on the other cores, took
0.28 s for the netlist and one `op` (40 168 kB), 11.3 s for the whole deck, and 13.9 s for the
command above. The tables that the two decks give are equal in every stored value (the 28 tables
of `make tables-ci` were compared).

### The whole set

    taskset -c 2-7 /usr/bin/time -v build/venv/bin/padim tables --workers 6 --out build/perf/all6 --work build/perf/runs6

| Figure | Value |
|---|---|
| Load before the run | 1.61 |
| Tables and ngspice runs | 90 and 90 |
| Wall time | 381.8 s |
| CPU | 578 % |
| Peak memory | 319 884 kB |
| `seconds` of the 90 headers | 2 096 s in all, 15.4 s to 32.7 s a table, median 23.0 s |
| `.npz` files | 1 823 732 598 bytes, 15.7 MB to 24.0 MB each |
| Run folders | 4 722 430 597 bytes |

The run folders keep the raw files, so the whole set needs about 6.5 GB of disk below `build/`.

### The CI subset

`make tables-ci` builds the 28 tables of the seven sizing corners at finger widths of 1 and 5 um,
with as many workers as its cores. On cores 0 and 1, with other runs on the other cores, it took
186 s (2026-12-20), and the tables were equal in every stored value to those of the same command
with decks that loaded the kit with `.lib`. Its share of CI is in the step table of the page "CI
budget" in this folder.

### Lookups

`doc/perf_lookup.py` times lookups in one table and prints the figures below. It opens
`nfet_01v8_lvt` at `tt27` and 5 um from `$PADIM_TABLES` or `build/tables` unless you give
`--tables`, `--device`, `--corner` or `--width`. The point is L = 1 um, VGS = 0.5 V, VDS = 0.6 V and
VSB = 0; the 10 000 points are drawn with a fixed seed, each axis between the ends of the table's
own grid; and the gm/ID targets are 15 /V at one point and 8 /V to 20 /V at 100 points, at L = 1 um
and VDS = 0.6 V. The first call is timed alone, because it builds the interpolator of each quantity
that it reads, and the median is taken over the repeats after it.

    taskset -c 2 build/venv/bin/python doc/perf_lookup.py --tables build/perf/all6

| Lookup | Points | Repeats | First call | Median | Per point |
|---|---|---|---|---|---|
| `lookup("GM", ...)` | 1 | 2000 | 26.6 ms | 0.840 ms | 840 us |
| `lookup("GM", ...)` | 10 000 | 50 | 19.6 ms | 19.1 ms | 1.9 us |
| `lookup_vgs(GM_ID=...)` | 1 | 200 | 24.0 ms | 2.77 ms | 2770 us |
| `lookup_vgs(GM_ID=...)` | 100 | 10 | 238.5 ms | 205.9 ms | 2060 us |

The run opened the table in 465 ms, at a load of 3.46. A second run gave medians of 0.858 ms,
19.0 ms, 2.63 ms and 227.7 ms. A single point costs about as much as 440 points in one call, so
pass arrays to `lookup` wherever you can. `lookup_vgs` handles one point at a time, so 100 targets
cost 100 times one target.
