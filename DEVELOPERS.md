# Working on padim

## Locked limits
The limits of the specification are locked. Copy them into the project with

    rsync -rl --exclude pending ../shared/lock/ .

and never edit `signoff/chopper_ia.limits.toml`. `signoff/chopper_ia.toml` includes it and adds the
project's cells, benches, own rows and faults. `signoff run` compares the copy with the lock.

## Open items
Everything that is not built or not met stands in `signoff/pending`, a row each with a plain reason.
Rows keyed `chopper_ia:CHECK:ITEM` are judged by signoff, which fails on an item that fails without
a row and on a row under which nothing fails. Rows keyed `unbuilt:...` (cells, benches, views,
faults and blocks of the specification) and `padim:...` (parts of the sizing tool) are the project's
own, and CI prints them. Remove a row in the change that builds or meets its item.

## Adding a cell
1. Write its schematic in `netlist/CELL.spice` and its sizes in `sizing/`.
2. Write its generator `layout/CELL.tcl`, which reads the sizes through `layout/sizes.tcl` and writes
   `build/gds/CELL.gds`, and add the cell to `CELLS` in the Makefile.
3. Add the cell, its benches and its rows to `signoff/chopper_ia.toml`.
4. Compare each new kind of bench figure once with a hand calculation or a second simulation in
   `tests/`, with a planted case on each side of what the bench decides and a missing input.

Own test inputs go in `tests/cases/`, files from elsewhere in `tests/fixtures/`, and planted faults
in `tests/faults/`, each a patch whose first lines say that it is a deliberate test bug.

## Decks
A deck that padim or a test writes loads the kit's corner as the section's own lines, from
`padim.kit.model_section("tt")` (in the tests, `models("tt")` of `tests/ngspice.py`). Never load
the combined library with `.lib`, because ngspice then reads every section of it and needs seconds
before the first analysis, against about 0.3 s for the section alone. Give each ngspice run one
thread (`set num_threads=1`), a run folder of its own and a fixed seed.

## While designing

    signoff sim signoff/chopper_ia.toml pair_op --corner ss_cold --schematic
    signoff run signoff/chopper_ia.toml --only drc,lvs,pex

The first prints what a bench measures on the schematic, the second checks the layouts alone.
