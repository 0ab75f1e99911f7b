# CI budget

`.ci/run` must end within 60 minutes on a machine of two cores with at least 10 minutes to spare,
and the project's own steps (setup, tests, Pelgrom rebuild, sizing rebuild and both verify runs)
must take at most 12 of them. Each step is timed by `.ci/run` itself, which prints the table at its
end.

## Step times

Both runs were made on 2026-12-20 on a fresh clone of main with an empty HOME, held to two cores
of an eight-core machine while other runs used the remaining cores:

    git clone /work/main /work/ci_after
    cd /work/ci_after && env HOME= taskset -c 6,7 bash .ci/run

| Step | Before, 3bf38e7 | After, 848480a |
|---|---|---|
| setup | 25 s | 21 s |
| test: 28 tables of `make tables-ci` | 312 s | 159 s |
| test: pytest | 368 s (328 passed, 6 xfailed) | 159 s (354 passed, 6 xfailed) |
| test, whole step | 683 s | 321 s |
| pelgrom (36 runs) | 115 s | 40 s |
| sizing (search, no ngspice) | 57 s | 48 s |
| verify (core) | 68 s | 26 s |
| classab (verify) | 79 s | 41 s |
| Project's own steps | 1027 s (17.1 min) | 497 s (8.3 min) |
| layout and checks | 3 s | 3 s |
| signoff | 438 s | 136 s |
| Total | 1468 s (24.5 min) | 636 s (10.6 min) |

The same commit 3bf38e7 took 2955 s on two cores at the end of release 1 (the project's own steps
2130 s, signoff 819 s), on the machine of an earlier session. Times from different machines can
differ by a factor of two, so compare steps only within one table.

## With the core and the amplifier

The core's sizing with its passives and gain margin rows, `padim netlist`, the chop clock, the
schematics of the core and the amplifier and their benches (`core_ac`, `core_dc`, `ia_loop`,
`ia_tran` with 47 runs) added to both the tests and signoff. The tests now run on two pytest
workers (`make test`, `TEST_WORKERS`), a test file each. A fresh clone of main at 978cf7d, run the
same way on 2026-12-20:

| Step | Time |
|---|---|
| setup | 20 s |
| test: 28 tables and the passives | 142 s |
| test: pytest on two workers (535 passed, 6 xfailed) | 201 s |
| test, whole step | 343 s |
| pelgrom | 35 s |
| sizing (60 iterations of the search) | 126 s |
| netlist | 1 s |
| verify (core) | 26 s |
| classab (verify) | 32 s |
| Project's own steps | 583 s (9.7 min) |
| layout and checks | 2 s |
| signoff | 458 s |
| Total | 1043 s (17.4 min) |

The commit before the test workers and the longer zero plateau (81f5db9), run the same way, took
490 s for the test step, 800 s (13.3 min) for the project's own steps and 487 s for signoff. In signoff, the 47 runs of `ia_tran` on the amplifier's
schematic take 15 to 19 s each on one core. An extracted run is estimated at 120 to 170 s, which
the budget cannot hold (`doc/ia_tran.md`).

## With the ripple-reduction loop

The RRL put 64 transistors and five MiM capacitors into each core, so every run of `ia_tran` took
45.9 s on one core at its step limit of 50 ns, against 16.3 s before (`doc/rrl.md`), and its tests
added 49 runs of the release bench, 21 of the range and common-mode cases, the reset checks and
the W-cut case at every corner. A fresh clone of main at b69be38 (the RRL with its tests, `ia_tran`
at 50 ns), run the same way on 2026-12-21 while another CI run used two more cores for its first
17 minutes:

| Step | Time |
|---|---|
| setup | 37 s |
| test: 28 tables and the passives | 221 s |
| test: pytest on two workers (661 passed, 25 xfailed) | 1108 s |
| test, whole step | 1333 s |
| pelgrom | 49 s |
| sizing | 173 s |
| netlist and rrl | 15 s |
| verify (core) | 34 s |
| classab (verify) | 46 s |
| Project's own steps | 1687 s (28.1 min) |
| layout and checks | 3 s |
| signoff | 1528 s |
| Total | 3218 s (53.6 min) |

That run ended within the hour but left 6.4 minutes to spare, not 10, and the project's own steps
took 28 minutes, not 12. `ia_tran` then took a step limit of 100 ns, which takes a run to 31 s and
moves no figure by more than the amounts in `doc/ia_tran.md`, and its tests read one plain run
twice instead of running it three times. A fresh clone of main at 5982a3b, run the same way on
2026-12-21 with nothing else on the machine:

| Step | Time |
|---|---|
| setup | 22 s |
| test, whole step (pytest 735 s on two workers, 661 passed, 25 xfailed) | 899 s |
| pelgrom | 46 s |
| sizing | 172 s |
| netlist and rrl | 13 s |
| verify (core) | 33 s |
| classab (verify) | 42 s |
| Project's own steps | 1227 s (20.5 min) |
| layout and checks | 3 s |
| signoff | 943 s |
| Total | 2173 s (36.2 min) |

The project's own steps stay over their 12 minutes, mostly because of the RRL's tests, which the
issue asks for at every corner; `unbuilt:budget:own_steps` holds that in `signoff/pending`.

## With the core laid out

Once the core has a layout, signoff simulates `core_ac` (94 runs), `core_dc` (47 runs) and
`ia_loop` (7 runs, which instantiates `core` and so takes its extraction) on the extracted core,
about 7100 resistors and 413 transistors for each core. Measured one run at a time on this machine
(2026-12-21), with `.options klu gmin=1e-11` in the three benches:

| Bench | One run before | One run now |
|---|---|---|
| `core_ac` | 101 s (two cores, the replica bench, ngspice's own solver) | 7.8 s (one core, Tian's method, KLU) |
| `core_dc` | 9.7 s | 2.0 s |
| `ia_loop` | more than 14 min (four cores of the bench extracted, ngspice's own solver) | 220 s with three operating points; two now |

Each operating point of `ia_loop` needs gmin stepping on the extracted cores (about 2700 Newton
iterations), which sets its cost. The step times of a whole CI run on two cores are in the closing
note of the change that laid the core out.

## What changed

Every deck that padim and the tests write now loads the kit's corner as the section's own `.param`
and `.include` lines, which `padim.kit.model_section` reads from the combined library at run time.
With `.lib`, ngspice reads every section of the library before it starts. One table deck now loads
in 0.28 s instead of about 6.7 s, and the 28 tables came out equal in every stored value. The
Pelgrom rebuild and the sizing rebuild still equal their committed files.

In signoff, `ch1_charge` ran 47 times with a 0.5 ns step limit. With a 5 ns limit and breakpoints
through each clock edge, one run takes 2.7 s on one core instead of about 15 s, and the 40 samples
move by at most 1.5 aF against a 2 fC limit (the figures are in the README's input chopper section).

The project's own steps ended under 12 minutes with these two changes, so neither parallel test
workers nor a coarser table grid was tried.
