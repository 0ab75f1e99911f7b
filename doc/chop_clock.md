# Chop clock

The chop clock makes the four phases that chop both cores of the amplifier. PH1 and PH2 drive the
input chopper CH1 and the RRL's demodulator, and PM1 and PM2 drive the output chopper CH2. While the
clock runs out of reset, PH1 and PH2 never overlap, so CH1 never shorts its inputs and the
demodulator never joins the integrator's inputs, and PM1 and PM2 overlap at every change (make
before break), so the bias current that CH2 routes always has a path. PM1 is high whenever PH1 is
high, and PM2 whenever PH2 is high. The `reset` row says what a reset during a run does. The
complements of the phases are made by inverters inside the core, not by the clock.

The clock is written twice. `rtl/chop_clock.v` is the Verilog RTL, which Icarus runs in its own
testbench. `benches/chop_clock.inc` is the same logic as XSPICE digital models, which every
chopped testbench includes. A test compares the two edge by edge.

The RTL is run in simulation only. It is not synthesized or timed in this project, and the supply
and the cell library of its logic are not chosen. Mapped by yosys into the kit's high-density cells
(`sky130_fd_sc_hd`) and timed by OpenSTA against the 5 ns period, in a run outside the project's
flow, it met the period with the typical 1.8 V library and missed it with the slow libraries at
1.6 V and 100 C and at 1.28 V and -40 C, the library nearest the amplifier's 1.2 V supply. A 200 MHz
master clock, and with it the 20 ns dead time and the 10 ns overlap of the defaults, is therefore
not available from the 1.2 V supply at the slow corners.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | input | master clock, 200 MHz (5 ns) for the default `DIVIDE` at 50 kHz; the logic is not shown to run at it on the chip (above) |
| `reset` | input | synchronous and active high, holds the phases in phase 2. A reset asserted during phase 1 changes to phase 2 on one master edge, with no dead time and no overlap |
| `ph1` | output | CH1 passes IN1 to OUT1 and IN2 to OUT2, and the demodulator joins S to IP, while high |
| `ph2` | output | CH1 swaps the inputs, and the demodulator joins S to IN, while high |
| `pm1` | output | CH2 in phase 1 while high |
| `pm2` | output | CH2 in phase 2 while high |

The XSPICE include has no ports. It drives the nodes `ph1`, `ph2`, `pm1` and `pm2` of the deck
from 0 to `{vdd}` with 1 ns edges through DAC bridges, and names every other node, instance, model
and parameter of its own with the prefix `chop_`.

## Parameters

| RTL parameter | Default | XSPICE parameter | Default | Meaning |
|---|---|---|---|---|
| `DIVIDE` | 4000 | `fchop` | 50k | chop period in master periods, or the chop frequency (20 us) |
| `DEAD` | 4 | `tdead` | 20n | dead time of PH1 and PH2 at each change (20 ns) |
| `OVERLAP` | 2 | `toverlap` | 10n | overlap of PM1 and PM2 at each change (10 ns) |

The RTL counts in master periods. `DIVIDE` must be even, `OVERLAP` at least 1, `DEAD` and
`OVERLAP` both even or both odd, and a whole change must fit in half a chop period. The clock
stops the simulation with `$fatal` at time 0 otherwise. A dead time of 5 ns with a 10 ns overlap
needs a 2.5 ns master period (`DIVIDE` 8000, `DEAD` 2, `OVERLAP` 4).

The 10 ns overlap is ten DAC edges long, so the incoming PM phase has been at VDD for 9 ns before
the outgoing one starts to fall. It lies inside the 20 ns dead time of CH1 with 5 ns on each side,
and the two overlaps of a chop period take 0.1 % of it.

Your deck sets `.param vdd` and includes the clock. Other values are given as `.param` lines
after the include, because ngspice takes the last value of a parameter, also in the parameters
that the include derives from it:

    .param vdd=1.2
    .include benches/chop_clock.inc
    .param tdead=5n

## Edge order

Each half chop period begins with a change. CH1 and CH2 change about one centre, which lies
max(tdead, toverlap) / 2 after the start of the change. The outgoing PH phase falls tdead / 2
before the centre and the incoming one rises tdead / 2 after it. The incoming PM phase rises
toverlap / 2 before the centre and the outgoing one falls toverlap / 2 after it. With the defaults,
the overlap of CH2 therefore lies in the middle of the dead time of CH1:

| Time after the start of the change | Into phase 1 | Into phase 2 |
|---|---|---|
| 0 ns | PH2 falls | PH1 falls |
| 5 ns | PM1 rises | PM2 rises |
| 15 ns | PM2 falls | PM1 falls |
| 20 ns | PH1 rises | PH2 rises |

The phases start in phase 2. The first change, into phase 1, comes a quarter of a chop period
after the start of the run (5 us at 50 kHz), and the changes follow every half period. In the RTL
testbench the reset is released so that the count reaches 0 at that time. In the XSPICE include
the master clock runs at 2 fchop and its first rising edge falls there. The divider halves it, so
the square wave has exactly 50 % duty, and each phase is the AND, NOR, OR or NAND of two delayed
copies of that square wave. A delay that the formulas make zero is given as 1 ps.

Note that ngspice puts no timepoint at the end of a DAC ramp. With `tran 100n 60u` the first edge
of `ph2` was stepped over in one 5 ns step, and its 50 % crossing was read 2 ns late. The test's
deck holds its step at 0.5 ns, so that two points lie on every ramp. A bench that needs the edges
resolved needs such a step near them, or breakpoints there as in `benches/ch1_charge.sp`.

## Running the tests

    cd /work/main && PADIM_TABLES=build/tables taskset -c 4,5 build/venv/bin/python -m pytest -q -s tests/test_chop_clock.py

You can also run the testbench alone:

    iverilog -g2012 -o build/chop_clock_tb.vvp rtl/chop_clock_tb.v rtl/chop_clock.v
    vvp -n build/chop_clock_tb.vvp

The testbench runs three chop periods. It prints every edge with its time, each change with its
dead time and overlap, and the least and greatest period, dead time and overlap. It fails when a
phase has a missing or extra edge, an edge of the wrong level, a dead time, overlap or period that
differs from the expected value by more than 1 ps, a PM change whose centre is not the PH change's,
or a change that does not begin at the start of its half period. Sampled between master edges, PH1
and PH2 must never both be high, PM1 and PM2 never both low, and a PH phase never high while its PM
phase is low. A pass ends in a line that begins with `PASS`. A failure ends in `$fatal` with a
message that begins with `FAIL`, and vvp exits with 1 and prints the time and scope of the call
after it. The expected values are parameters of the testbench (`MASTER_NS`, `PERIOD_NS`,
`DEAD_NS`, `OVERLAP_NS`), which `iverilog -P` can override.

`tests/test_chop_clock.py` runs the testbench and requires PASS. It applies
`tests/faults/chop_clock_ph_overlap.patch` with `patch` to a copy of the RTL, which makes PH1 and
PH2 overlap by 20 ns, and requires that the same testbench fails. A copy with a gap between PM1
and PM2, a testbench that expects one master period or 2 ps more or less than the clock gives,
and each refused parameter must fail as well.

The test then runs the include alone in ngspice, in a folder of its own with one thread, for three
chop periods with a 0.5 ns step, and takes the 50 % crossing of each phase. It compares every edge
with the RTL's in time and level, in four cases: the defaults, a 5 ns dead time (RTL master at
2.5 ns), no dead time, and 100 kHz. A missing edge, an extra edge, a level that differs or a time
more than 1 ns from the RTL's fails. The DAC's 50 % point lags its digital edge by 0.5 ns, and 1 ns
holds that lag and stays below half of the shortest gap between two edges of a change (2.5 ns in
the 5 ns case), so edges that agree within it also keep their order. An edge that takes more than
2 ns from one settled level (10 % or 90 % of VDD) to the other, a level that stays between them,
and a missing or garbled data file fail.

## Measured figures

From `PADIM_TABLES=build/tables taskset -c 4,5 build/venv/bin/python -m pytest -q -s
tests/test_chop_clock.py` on 2026-12-20, with Icarus Verilog 13.0 and ngspice 45:

| Figure | Measured |
|---|---|
| Period, every phase, 16 intervals | 20000.000 ns |
| Dead time, 6 changes | 20.000 ns |
| Overlap, 6 changes | 10.000 ns |
| PH1 and PH2 both high, PM1 and PM2 both low | 0 of 11001 samples |
| Planted fault | FAIL, dead time -20.000 ns at every change, PH1 and PH2 both high in 24 samples |
| Largest edge difference, XSPICE against RTL, defaults | +0.504 ns over 24 edges |
| The same, 5 ns dead time, no dead time, 100 kHz | +0.504 ns over 24 edges each |
| Tests | 55 passed in 7.8 s |

The same tests passed with Debian's Icarus Verilog 12.0. One ngspice run of the include alone over
60 us takes about 0.6 s.
