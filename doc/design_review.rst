Design review findings
======================

This table lists the findings of the design review of the amplifier's architecture, with the fix
made in the design (or the reason for none) and the test or run that covers each one. A finding is
closed only when every test it names exists and passes, and no row here claims more than that.

So far three cells are built. The input pair (``input_pair``) carries its own rows ``pair_gm``,
``pair_vgs`` and ``pair_offset_mc``, a test that compares the offset sigma with the hand value from
the kit's ``sw_mm_vth0`` coefficient, and the KLayout check ``checks/guard_ring.py`` with its
planted fault ``guard_ring_removed``. The input chopper (``input_chopper``) carries ``ch1_ron``,
``ch1_charge_ph1_mc`` and ``ch1_charge_ph2_mc``, and the feedback array (``feedback_array``)
carries ``array_ratio``, ``array_ratio_mc`` and ``array_wiring``, each with tests against direct
runs, hand values and planted faults. Every other part is named by its pending key (for example
``unbuilt:cell:core``, ``padim:sizing`` or ``chopper_ia:spec:gain``), the entry that
``signoff/pending`` holds until the part is built.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Cascodes placed after the output chopper are not chopped. A cascode's VT mismatch then
       gives an unchopped input offset of 20 to 30 uV per mV, far above the 20 uV row, and the
       RRL cannot see it.
     - serious
     - CH2 sits at the cascode drains (nodes A and B) and switches the mirror's diode connection
       with them, so every first-stage device lies between CH1 and CH2.
     - ``tests/test_core.py`` on the core's schematic (``netlist/core.spice``): 1 mV at the gate
       of M1B, M3B, M4B, M5B or M6B moves the offset of ``core_dc`` by equal and opposite amounts
       in the two phases (M4B +17.17 and -17.16 uV, M5B +3.62 and -3.62 uV at tt), while the second
       stage after CH2 keeps its sign; later ``chopper_ia:spec:chopped_offset_mc`` on the extracted
       IA (``unbuilt:cell:chopper_ia``, ``unbuilt:bench:ia_tran``)
   * - 2
     - For a common-mode input each core is a follower whose feedback runs through R2 into about
       0.7 pF. The pole near 0.4 MHz lies below the core's GBW and leaves about 19 degrees of
       phase margin, which ``core_ac`` does not show.
     - serious
     - About 2 pF of MiM across each R2 cancels the pole. Two rows hold the phase margin of each
       core inside the IA for common-mode and differential signals.
     - ``chopper_ia:spec:ia_phase_margin_cm`` and ``chopper_ia:spec:ia_phase_margin_dm`` through
       ``benches/ia_loop.sp`` on the amplifier's schematic: at least 63.6 degrees in common mode
       and 91.9 degrees in differential mode at every corner (ff_hot the least);
       ``tests/test_ia_loop.py``: without Cf the common-mode margin at tt falls from 77.1 to 16.2
       degrees, and the input of the core measures 1.1 pF, not 0.7 pF (the layout is not drawn
       yet, ``unbuilt:cell:chopper_ia``)
   * - 3
     - Each core drives R2 + Rg/2 (about 602 kOhm), which costs 5.5 to 6.4 dB of DC gain. A core
       loaded down to 84 dB gives an IA gain of 237.4, 1.1 % low before any mismatch.
     - serious
     - The core's sizing spec and ``core_ac`` carry 500 kOhm to VDD/2 in parallel with the load
       capacitance (``rload``), and the core is sized for at least 90 dB with that load.
     - ``chopper_ia:spec:core_gain`` and ``chopper_ia:spec:core_gain_mc``
       (``unbuilt:bench:core_ac``), ``chopper_ia:spec:gain`` and ``chopper_ia:spec:gain_mc``,
       and the gain prediction of ``padim:verify``
   * - 4
     - A dead time on a chopper that carries bias current withholds charge of the same sign at
       both edges (about 40 fC per branch for 20 ns), which chopping does not remove. A 10 %
       imbalance gives 8 uV.
     - serious
     - Only CH1 uses non-overlapping phases. CH2 and the RRL demodulator use the overlapping
       phases PM1 and PM2, and the dead time is studied at 0, 5 and 20 ns on the core schematic
       before layout.
     - The dead-time study on the amplifier's schematic (``doc/dead_time.md``): at 0, 5 and 20 ns
       of dead time the settled offset of each of four runs moves by at most 0.7 uV at 50 kHz, and
       the 20 ns and 50 kHz are kept; CH2 stays overlapping, because until the RRL exists it
       carries up to 82 nA (sample 26); ``chopper_ia:spec:chopped_offset_mc`` stays open on the
       schematic without the RRL
   * - 5
     - With the clock held, the RRL integrator winds to a rail on its own offset. Its correction
       current of 150 to 200 nA then reads as core offset and fails the 3 mV row by itself.
     - serious
     - RRL_EN low resets the integrator and removes the correction. ``core_dc`` and ``core_ac``
       hold it low, and ``ia_tran`` raises it and starts its plateaus after the RRL has settled.
     - ``tests/test_rrl_checks.py::test_reset_removes_the_correction`` on the core's schematic with
       the RRL (``netlist/rrl.spice``): with RRL_EN low the correction difference is at most
       0.26 nA (ss_cold) and ``core_dc`` reads the same offset as the core without the RRL within
       2.1 uV at every corner; ``chopper_ia:spec:core_offset`` and
       ``chopper_ia:spec:core_offset_mc`` hold RRL_EN low; ``ia_tran`` raises it at 1 us, and the
       loop settles within 11 chop periods (``tests/test_rrl_forced.py``), long before the zero
       plateau ends at 400 us. RRL_EN must be low whenever the clock is held (``doc/rrl.md``,
       finding L5 below)
   * - 6
     - The RRL as first drawn has no error signal. The ripple is a triangle locked to the clock,
       and a triangle demodulated by the same phases averages to zero.
     - serious
     - The RRL senses the output through a series capacitor into the virtual ground of a Gm-C
       integrator, so the sensed current is a square wave in phase with the clock.
     - ``tests/test_rrl_forced.py`` on the amplifier's schematic: with 0, +/-1.5, +/-3 and 4.5 mV
       forced in one core the differential ripple settles within 2 mV peak in 5 to 7 chop periods
       (3 mV) at every corner, and in 8 to 11 with 3 mV of opposite sign in the two cores, and the two cores' corrections differ by gm1 times the forced
       offset within 6 %; ``chopper_ia:spec:ripple_mc`` on the schematic (case 1 of the second
       review below)
   * - 7
     - The first ripple estimate was a third of the real figure. 3 mV of core offset at
       gm1 = 51 uS into 5 pF for 10 us gives 0.3 V peak to peak, and with a 0.24 V plateau the
       output clips until the RRL settles.
     - moderate
     - The ripple is gm1 Vos / (2 Cc fchop) peak to peak. The chopper runs at 50 to 100 kHz, the
       RRL range is at least 250 nA a core, and the plateaus start after the RRL has settled.
     - ``tests/test_rrl_checks.py::test_ripple_without_rrl_against_hand``: with RRL_EN held low
       3 mV gives 0.76 to 0.85 of gm1 Vos / (2 Cc fchop) at the differential output (the
       differential loop at 50 kHz takes the rest); ``tests/test_rrl_checks.py::test_range_with_both_cores_past_it``:
       at least 501 nA of correction at every corner; the zero plateau of ``ia_tran`` ends 20 chop
       periods after RRL_EN rises
   * - 8
     - The first CI plan ran each fault at every corner of its row, rebuilt and re-extracted each
       layout fault and left out the noise bench, which came to 53 to 62 minutes on two cores. A
       fault patched only in the schematic would also change nothing that the extracted rows see.
     - serious
     - Faults aim at the per-corner rows (7 runs each) and are planted in the Magic generator and
       the schematic alike. The CI plan counts the rebuilds and ``ia_noise``, and one extracted
       run of ``ia_tran`` and of ``ia_noise`` is timed before the plateau lengths are fixed.
     - The per-step times that ``.ci/run`` prints (``doc/ci_budget.md``); one schematic run of
       ``ia_tran`` (1500 us) takes 16.3 s on one core without the RRL and 45.9 s with it
       (``doc/rrl.md``), and the extracted run, estimated from the cells drawn so far, several times
       more (``doc/ia_tran.md``), which the budget does not hold
       (``unbuilt:budget:ia_tran_extracted``)
   * - 9
     - The input W-cut fault might never fail the chopped offset row, because an ideal chopper
       removes a static 12 mV. That would leave a listed miss that blocks every release.
     - moderate
     - The RRL range is 1.5 times the 3 mV limit (about 4.5 mV). 12 mV exceeds it, the ripple
       near 1.2 V peak to peak clips the output, and the chopped offset moves far past 20 uV.
       This is checked on the schematic before layout. If the fault still passes, its miss is
       listed and the design is not changed to catch it.
     - ``tests/test_w_cut.py`` on the amplifier's schematic: the cut gives about 12 mV, the RRL
       corrects up to its range, and the triangle left (about 0.15 V a side) stays inside the
       swing, so no output clips at any corner, and the chopped offset passes the 20 uV row at five
       corners (at most 17.4 uV) and fails it only at ss_cold (22.1 uV) and fs_cold (33.3 uV). Both are listed misses
       of the test, and the design is not changed. The ripple (232 to 274 mV against 2 mV) fails at
       every corner. The fault entries are ``unbuilt:fault:input_w_cut``
   * - 10
     - CH1 gates of 14 um measure 70 kOhm at ss -40 C with a 0.6 V common mode, not under
       50 kOhm. The four gates in the IA's signal path then add 60 nV/rtHz at 233 K.
     - moderate
     - CH1 is sized from the ss_cold table for about 25 kOhm (near 40 um a device), which gives
       36 nV/rtHz for four gates. Its larger charge injection is part of the chopped offset
       budget.
     - ``ch1_ron`` (at most 25 kOhm at every corner on the extracted cell), and
       ``unbuilt:spec:noise`` (``unbuilt:bench:ia_noise``). The cell reaches 16 kOhm at ss_cold
       with 40 um per device, because the lvt nfet runs at L = 0.25 um.
   * - 11
     - The first noise budget counted one core's input pair only. Both cores, the top current
       sources, the mirror, Rg and CH1 give about 56, 62 and 74 nV/rtHz at tt, ss_cold and
       ff_hot.
     - moderate
     - The budget counts every source and the pair runs at 3 uA per device. A stretch miss at
       ff_hot is expected and listed.
     - ``unbuilt:spec:noise`` (``unbuilt:bench:ia_noise``). The pair's gm at 3 uA is held now
       by ``pair_gm``.
   * - 12
     - An off-grid lookup stops the optimiser. A pair that reaches gm/ID 27 at 27 C reaches only
       21 at 125 C, so the first trial point off the grid ends the run. The class-AB op-amp also
       has no feasible bias at fs -40 C (1.21 V), not only at ss and sf.
     - moderate
     - Inside the optimiser a corner without a bias (a point off a table's grid, a solution that
       does not settle) counts as missing each row by its whole limit, and a device below VDSAT
       keeps its figures and misses the headroom row. Each device's current density, not its
       gm/ID, is bounded by the range that every corner's table covers (finding R2 of the second
       review), and corners without a bias are named before the search. Direct lookups still raise
       an error.
     - ``tests/test_search.py::test_corners_without_a_bias_named_before_the_search`` (a first cut
       whose PMOS cascode leaves the grid at ss_hot and ff_hot) and the search of the core in
       ``doc/core_sizing.md``. The class-AB op-amp's corners are in ``doc/classab.md``; its
       search is not built (``padim:sizing``).
   * - 13
     - A true 3 sigma of 2.7 mV is estimated above 3 mV from 40 samples in about a quarter of
       seed sets. A sigma from 40 samples also has a standard error of 11 %, large against the
       tool's 25 % prediction band.
     - moderate
     - The core sigma is budgeted at 0.8 mV with the device areas stated, and padim compares
       offset sigma over 200 samples.
     - ``chopper_ia:spec:core_offset_mc``, ``padim:verify``. The pair's share is held now by
       ``pair_offset_mc`` (sigma at most 0.6 mV) and the test against the ``sw_mm_vth0`` hand
       value.
   * - 14
     - The kit's model bins change with the width of one finger, and pfet gm/gds moves 10 to 17 %
       across them, so a table made at one finger width mispredicts another.
     - moderate
     - A table is made for each finger width that the sizing may emit, and a lookup at any other
       finger width is refused.
     - ``tests/test_tables.py``: the 1 um and 5 um tables differ by 18 to 26 % in ID/W at the
       same bias, and a lookup at a finger width with no table is refused. The L grid holds the
       kit's L bin edges too. A device written with nf > 1 stays a listed miss
       (``padim:tables:nf_devices``).
   * - 15
     - An off pfet_01v8_lvt of L = 0.35 um leaks about 0.68 uA per um of width with 1.2 V across
       it at ff 125 C.
     - moderate
     - Devices that must turn off use a longer L, and the supply current at ff_hot includes the
       leakage.
     - ``chopper_ia:spec:supply_current`` at ff_hot (``unbuilt:bench:ia_tran``)

Points found sound
------------------

The design review found the following points sound. They are listed with the test or run that
covers each, in the same way as the findings above.

.. list-table:: Points found sound
   :header-rows: 1
   :widths: 50 50

   * - Point
     - Covered by
   * - Headroom of the NMOS pair with the body effect
     - ``pair_vgs`` (VGS at most 0.48 V with a 0.6 V gate at every corner, so the tail keeps
       0.12 V)
   * - The kit's VT mismatch coefficients
     - The test that compares ``pair_offset_mc`` with the ``sw_mm_vth0`` hand value, and
       ``padim:pelgrom``
   * - Gain budget (-0.74 % to +0.77 %), resistor ratio sigma and resistor heads
     - ``array_ratio``, ``array_ratio_mc`` and ``array_wiring`` on the extracted array, the test
       of the ratio sigma against the kit's ``res_high_po`` mismatch coefficients, and
       ``chopper_ia:spec:gain_mc`` (``unbuilt:cell:chopper_ia``)
   * - A short across one R2 segment (G = 231)
     - ``unbuilt:fault:r2_short`` against ``chopper_ia:spec:gain``
   * - Output chopper phases swapped
     - ``unbuilt:fault:ch2_phase_swap`` against ``chopper_ia:spec:chopped_offset``
   * - The guard that refuses a pfet table for an nfet lookup
     - ``unbuilt:fault:pfet_table_for_nfet`` against the tool's prediction test
   * - Bias start-up from IBIAS and supply current near 33 uA
     - ``chopper_ia:spec:supply_current``, ``chopper_ia:spec:supply_current_mc``
   * - Area near 0.03 to 0.04 mm2
     - ``unbuilt:spec:area``
   * - Flicker corner near 1 kHz
     - ``unbuilt:spec:noise``
   * - CH1 charge-injection mismatch near 1 uV
     - ``ch1_charge_ph1_mc`` and ``ch1_charge_ph2_mc`` on the extracted chopper, and
       ``chopper_ia:spec:chopped_offset_mc``

The input pair's guard ring is held by ``checks/guard_ring.py`` and its planted fault
``guard_ring_removed``.

Fault draw on the drawn cells
-----------------------------

A random fault draw (seed 20261220) was run on copies of the project with the three cells drawn.
Two of its five mutants passed LVS, DRC, extraction and every row, because the kit's mismatch
model has no gradient and LVS drops shorted dummies. Each survivor is now caught by an own layout
check in ``checks/matching.py``, run by ``make checks``, and planted again as a fault of its own.

.. list-table:: Mutants of the fault draw
   :header-rows: 1
   :widths: 30 14 56

   * - Mutant
     - Outcome of the draw
     - Check that fails on it now
   * - The input pair drawn without its dummy fingers
     - survived
     - ``matching.py dummies`` (no dummy finger at a row end), planted as the fault
       ``pair_without_dummies``
   * - The input pair drawn in AABB order in every row, each device on one side
     - survived
     - ``matching.py centroid`` (gate-area centroids of G1 and G2 apart by more than 0.05 um),
       planted as the fault ``pair_aabb``
   * - One R2A unit of the feedback array shorted in the layout only
     - caught
     - LVS and the rows ``array_ratio``, ``array_ratio_mc`` and ``array_wiring``
   * - One CH1 pfet gated by the wrong complement
     - caught
     - ``ch1_ron`` at fs_cold and both ``ch1_charge`` rows
   * - A gap in the input pair's guard ring
     - caught
     - ``checks/guard_ring.py``, DRC and LVS

The draw had no mutant of the feedback array's order. ``matching.py interdigitation`` holds it
(R2A, R2B and Rg on one centroid along the row, no two neighbours of one group away from the
mirror line, a dummy unit at each end), and the planted fault ``array_units_swapped`` exchanges
an Rg unit and an R2A unit.

Second review of the plan
-------------------------

A later review of the plan found the case below.

.. list-table:: Findings of the second review of the plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The ``ripple`` row runs without mismatch samples, so the two cores are identical and share
       one clock. Any offset ripple is then equal on both outputs and cancels at the differential
       output, and the row passes even if the RRL does nothing. With core offsets of +1 mV and
       -1 mV, gm1 Vos / (2 Cc fchop) = 55 uS x 1 mV / (2 x 5 pF x 50 kHz) gives 0.11 V peak to
       peak at each core output in opposite phase, so 0.22 V peak to peak (110 mV peak) at the
       differential output, 55 times the 2 mV limit.
     - moderate
     - A project row ``ripple_mc`` holds ``ia_tran.ripple_mv`` to at most 2 mV in each of the 40
       mismatch samples. It has no statistic, so every sample must pass. It reads the runs that
       ``ia_tran`` already makes for the other sampled rows and adds none.
     - ``chopper_ia:spec:ripple_mc`` (``unbuilt:bench:ia_tran``, ``unbuilt:cell:chopper_ia``)

Review of the tool's sizing plan
--------------------------------

The plan for the Pelgrom fit, the sizing models and the class-AB op-amp had a review of its own.
Its findings are entered here as the parts that they guard are built.

.. list-table:: Findings of the review of the sizing plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The class-AB stage has no bias window at 1.2 V. Beside the output devices, the stack that
       holds the control pfet's gate (two pfet diodes near 0.6 V and their nfet source) needs
       about 1.33 V at ss -40 C and 1.42 V at sf -40 C, and at ff 125 C the output pfet's VSG at
       its quiescent density cannot hold the top source and cascode above its gate.
     - serious
     - ``padim floors specs/classab.toml`` prints the output, stack and fold paths at every corner
       from the tables, with the window of the output pfet's quiescent density above its leakage,
       for three recorded variants (classic, long_stacks, follows_vt), and runs the output stage
       alone in ngspice at each corner that a variant leaves without a density. The corners stay
       listed misses (``padim:floors:classab:*``). ``padim size specs/classab.toml`` prints the
       same tables before its first cut, and its search may not drop a corner: a corner's rows
       stay rows of the search whether or not the model biases it.
     - ``doc/classab_floors.md`` and ``doc/classab.md`` (from ``padim floors`` on 2026-12-20):
       stack_p needs 1.219 V at ss -40 C and 1.329 V at sf -40 C in the classic stage, fold_p
       1.514 V at ff 125 C, and no variant fits one density at every corner;
       ``tests/test_floors.py::test_output_path_by_hand`` sums one corner's output path from
       lookups of its own,
       and ``test_direct_run_agrees_with_the_floors`` holds the stack and fold verdicts against
       direct runs at sf -40 C, ff 125 C and tt. The sized op-amp (``doc/classab_verify.md``, from
       ``padim verify sizing/classab.toml`` on 2026-12-20) runs short of headroom where the floors
       said: ngspice gives -30.7 mV at ss -40 C and -45.1 mV at sf -40 C at the stack's source
       MSN and -74.3 mV at ff 125 C at the PMOS cascode M4B (``padim:size:classab:slack_mv``,
       ``padim:verify:classab:slack_mv:*``).
   * - R2
     - A bound on gm/ID by the range of every corner caps the input pair at about 21, the hot
       corners' most. That moves the pair about 3.5 times up in density, takes about 44 mV of the
       tail's headroom at fs -40 C and raises the pair's noise by about 19 %.
     - serious
     - Each search variable of a device group is its current density at the sizing corner,
       bounded by the ID/W range that every corner's table reaches between a VGS magnitude of 0.05 and
       1.1 V; its gm/ID at each corner follows from the lookup. The pair stays as drawn at its
       budgeted 3 uA.
     - ``tests/test_search.py::test_budgeted_pair_within_every_corners_density``: the budgeted
       density of the pair lies inside every corner's range while its gm/ID at tt exceeds the
       most that ss 125 C and ff 125 C reach, and the committed ``sizing/core.toml`` holds the
       pair at 48 fingers and 3 uA (values printed by the test in the CI log).
   * - R3
     - A sizing that minimises current lands on its constraints, and a 25 % prediction band then
       accepts a phase margin of 39 to 42 degrees for a 52 degree prediction.
     - serious
     - The core's spec carries the guard band: 60 degrees of phase margin for the 52 degree row
       and 90 dB of gain for the 64 dB row, and the search holds every row that the first cut
       meets as a hard constraint at every corner. ``padim verify`` holds each simulated figure
       against its own row as well.
     - The searched ``sizing/core.toml`` lands on its 60 degree margin (60.4 degrees predicted at
       ff -40 C with 0.5 pF) and ngspice reads 66.8 degrees there; every simulated row but the
       noise at ss_hot and ff_hot is met (``doc/core_verify.md``, from
       ``padim verify sizing/core.toml`` on 2026-12-20). The class-AB spec carries the same guard
       band (70 dB and 60 degrees), and ``padim verify sizing/classab.toml`` holds each simulated
       figure against it: the 67.5 dB and 58.1 degrees that ngspice gives at ff 125 C, and the
       59.7 degrees at ss -40 C (61.3 predicted), meet the rows of 64 dB and 52 degrees but are
       listed as misses of the search's band (``padim:verify:classab:*``, ``doc/classab_verify.md``).
       A spec just past a floor is reported
       with its row and corner (``tests/test_search.py::test_row_past_a_floor_is_named``), and
       a planted verify case past its row is in
       ``tests/test_verify.py::test_misses_at_the_band_edges``.
   * - R4
     - The plan asked CI to regenerate 400 verify runs and 6000 Pelgrom samples at about 5 s a
       run, and a sizing rebuild that needs tables at seven corners while CI built three.
     - serious
     - Sampled figures come from one deck with the samples as separate instances, one deck a
       size for the Pelgrom fit (2000 instances in one deck took 130 s, 400 took 14 s). CI
       regenerates ``sizing/pelgrom.toml`` and compares it, and ``.ci/run`` prints the time of
       each step.
     - ``make pelgrom-check`` in ``.ci/run``: 36 runs in 308.6 s on two cores
       (``doc/pelgrom.md``). ``make tables-ci`` builds the tables of all seven corners at the
       finger widths the core uses (1 and 5 um), and ``make sizing-check`` regenerates
       ``sizing/core.toml`` from them and compares it. ``padim verify`` takes 18 runs (122 s on
       two cores), its 200 offset samples in ten decks of 20.
   * - R5
     - The total offset sigma cannot show a missing term: leaving the top sources out moves the
       0.82 mV total by 17 %, inside the 5 % standard error of 200 samples times the band.
     - moderate
     - Each group's term is checked alone: 1 mV in series with one gate of the group, in a run
       without mismatch, moves the input offset by that group's gm/gm1, which the model must give
       within 5 %.
     - The ``terms`` run of ``padim verify``: pair 1.000, top sources 0.4920 against 0.4937,
       mirror mains 0.2977 against 0.3009 (``doc/core_verify.md``). The first model left out the
       share of the pair's current that the folding node passes, and this check showed it as a 6 %
       miss of the mirror's term before the model took it in.
   * - R6
     - The linear extraction dID/ID = dbeta/beta - (gm/ID) dVT fails at 0.5 um2, where the pfet
       pair sigma is near 22 mV. It reports a one-signed beta term that the kit does not have and
       shifts A_VT.
     - moderate
     - Each sample is solved exactly on the nominal ID(VGS) curve at two gate voltages, at gm/ID
       12 and 6.
     - ``tests/test_mismatch.py``: a synthetic sample of 20 mV is recovered to 1e-9 V, where the
       linear form misses its dbeta/beta by 1.6 %
   * - R7
     - The RRL range and the GBW assumed gm1 = 55 uS. The pair measures 64.5 to 100 uS across
       corners, so 250 nA corrects only 2.5 mV at the cold corners, and GBW with 5 pF reaches
       3.2 MHz.
     - moderate
     - The core model evaluates gm1 at every corner from the node solution, and Cc is chosen so
       that the phase margin holds at the largest gm1 and the GBW at the smallest.
     - ``sizing/core.toml``: gm1 from 83.5 uS (ss_hot) to 124.1 uS (sf_cold) with the pair's
       current searched, Cc from 8.45 to 10.73 pF over the MiM corners (``doc/core_sizing.md``);
       the RRL's range is 500 nA in ``padim rrl`` and at least 501 nA on the amplifier's schematic
       at every corner (``tests/test_rrl_checks.py::test_range_with_both_cores_past_it``), 4.0 mV
       at the largest gm1
   * - R8
     - The plan took A_beta of both lvt devices as zero because the cards carry no beta term. The
       pfet's VGS mismatch at a forced current still falls with current density, so a model with
       the card's VT value alone over-predicts a strongly inverted pfet's mismatch.
     - serious
     - The fit reports A_VT, A_beta and their correlation, and ``padim.mismatch`` uses all three
       at each device's own gm/ID.
     - ``tests/test_mismatch.py``: 300 diode-connected pairs at 0.02 and 5 uA/um of each device
       against the fitted model within 10 % (the pfet at 5 uA/um measures 4.60 mV against 5.08 mV
       from the fit and 6.89 mV from the card alone), and the input pair's 200-sample offset
       against the fit within 10 %

Review of the release 2 plan
----------------------------

The plan of release 2 had a review of its own. Its findings are entered here as the parts that they
guard are built.

.. list-table:: Findings of the review of the release 2 plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - Two single-ended RRL integrators leave their common mode to nothing. Switch leakage at the
       virtual grounds (about 23 pA at 125 C) drives both outputs to a rail in 0.07 to 0.4 s, and
       the ripple of a 3 mV offset returns.
     - serious
     - One fully differential integrator with common-mode feedback at its outputs, and an input
       common-mode hold, because the inputs meet only capacitors and switches and need a DC path
       of their own. The hold returns its current into the sense node, which the demodulator shares
       between the inputs (``doc/rrl.md``).
     - ``tests/test_rrl_checks.py::test_common_mode_with_current_into_integrator_inputs``: with
       5 nA into both inputs of both integrators and 3 mV forced, the input common mode stays
       within 36.5 mV and the output's within 20.7 mV of VREF, and the ripple settles within 2 mV
       peak (1.76 mV at ff_cold, the most) in 5 to 7 periods, at every corner; with the current in
       one core only it does not (finding M2 below)
   * - A2
     - The RRL's loop gain depends on the core's feedback at the chop frequency, by 52 to 77
       times between the amplifier's differential mode and a follower. Sized on a follower, it
       would have k = 2.8 to 4.1 in the amplifier and oscillate.
     - serious
     - k is specified in the amplifier's differential mode (0.25 to 1 at every corner, with the
       correction pair's Gm falling near its range), and the RRL is designed and tested on the
       amplifier's schematic with the clock of ``ia_tran``. The common-mode share is reported
       apart.
     - ``padim rrl`` (``sizing/rrl.toml``): k from 0.463 (ss_cold, at 3 mV) to 0.778 (ff_cold, at
       0 mV); ``tests/test_rrl_forced.py``: k from 0.34 (ss_cold, 3 mV of opposite sign in the
       two cores) to 0.63 a period on the amplifier's schematic, and at 1.5 mV the first period's
       k lies 0.79 to 0.85 of padim's k_start; the common-mode share gains 0.012 to 0.017 a
       period and reaches 1 % in 5 to 8 ms
   * - A3
     - The CI budget was miscounted: three faults measured on ``ia_tran`` are 21 runs, not 14,
       and four copies need a rebuild and extraction, not two. At 25 s a run the total is 57.5
       minutes.
     - serious
     - The counts are corrected, an extracted ``ia_tran`` run is capped at 25 s on one core,
       ``ch1_charge``'s 0.5 ns step and the project's ``.lib`` start-up are removed first, and each
       fault aims at the shortest bench that prints its row.
     - ``doc/ci_budget.md``: the project's own steps took 497 s and signoff 136 s on two cores
       after the ``.lib`` start-up and ``ch1_charge``'s step were removed; ``doc/ia_tran.md``: an
       extracted ``ia_tran`` run is estimated at 120 to 170 s, past the 25 s cap
       (``unbuilt:budget:ia_tran_extracted``)
   * - A4
     - The RRL's correction pair injects its own mismatch at the folding nodes even with RRL_EN
       low: 25 nA or 0.31 mV at the input on a 450 nA tail with 2 um x 2 um devices.
     - moderate
     - The correction pair is an offset term of padim's RRL model beside the core model's offset
       (budget 0.16 mV), and its common-mode draw (``fold_draw``, 0.25 uA a side) is part of the
       core's cascode branch current.
     - ``sizing/rrl.toml``: 0.088 to 0.094 mV with one 5 um / 4 um finger a side;
       ``tests/test_rrl_checks.py``: the reset correction over 40 samples at tt has a sigma of
       109 uV at the input against padim's 92 uV, and 2 mV planted at one correction device moves
       the offset exactly as gm1 times its current at M1A's gate does; ``core_offset_mc`` on the
       schematic with the RRL in
   * - A5
     - The ripple left after the RRL is the difference of its own offsets (2 mV at 3 sigma needs
       0.47 mV sigma, about 370 um2 a device), and its integrator capacitors were in no area
       budget.
     - moderate
     - The integrator's pair is 400 um2 a device and its loads are stacks of four 40 um2 fingers,
       which keep the pfet's mismatch small at the input. Cs and the integrator's gain are design
       variables, and the MiM of one RRL (Cs, two Cint and two output capacitors, about 6300 um2)
       counts in the area row.
     - ``sizing/rrl.toml``: sigma_int from 0.410 to 0.454 mV, 0.96 mV peak at 3 sigma at the
       differential output; ``chopper_ia:spec:ripple_mc`` on the schematic with the RRL
       (at most 1.11 mV over 40 samples); ``unbuilt:spec:area`` (no layout yet)
   * - A6
     - Three figures were wrong: the ripple for 3 mV is 0.39 to 0.60 V, the RRL must remove 43.5
       to 49.5 dB, and the differential bandwidth is GBW / 241, so a plateau needs about 130 us
       to settle at ss 125 C.
     - moderate
     - The figures are corrected, and the plateau lengths follow the settling as measured.
     - ``benches/ia_tran.sp`` on the schematic: with the searched core the differential bandwidth
       is 4.3 kHz at ss_hot (a time constant of 37 us), so the differential plateaus are 400 us
       long, and the change over their last two pairs of chop periods is at most 65 ppm at every
       corner and 24 ppm over 40 samples (``doc/ia_tran.md``); the ripple of up to 98 mV over 40
       samples without the RRL is ``chopper_ia:spec:ripple_mc/schematic``

Review of the ripple-reduction loop
-----------------------------------

The RRL adds an input common-mode hold to the plan, so its plan (``doc/rrl.md`` up to its results)
had a review of its own by one reviewer who got only the specification and that plan. The reviewer
worked the cases by hand and with runs of the RRL cell around a behavioural core. The plan then
still returned the hold's current through two outputs swapped between the inputs, ran the
demodulator on the overlapping phases PM1 and PM2 with nfet switches, and had Cs of 10 um and Cint
of 37 um.

.. list-table:: Findings of the review of the ripple-reduction loop
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The hold's two outputs each carry about 14 nA, and their mismatch (sigma 1.5 to 2 nA) is
       integrated as a triangle when they are swapped at the chop rate. 4.4 nA gives 12.1 mV peak
       to peak of ripple a core and about 27 uV of chopped offset over two cores.
     - serious
     - The hold returns one current into S, which the demodulator shares between the inputs.
       That current is the inputs' leakage alone, so its square wave is small.
     - ``chopper_ia:spec:ripple_mc`` on the schematic: the swapped outputs gave up to 6.4 mV over
       40 samples (28 past 2 mV), the current into S at most 1.11 mV over 40 samples
   * - L2
     - While PM1 and PM2 overlap, IP and IN are joined, which multiplies the settled ripple by
       1 + 2 tov Gsh / Cs: 5.5 mV peak to peak at ff_hot with 10 ns and a 3 mV offset.
     - serious
     - The demodulator runs on PH1 and PH2, the non-overlapping phases of CH1. Its dead time
       withholds only the sense current of a few nA for 20 ns.
     - ``tests/test_rrl_forced.py``: the ripple left at ff_hot with 3 mV fell from 2.7 to 0.56 mV
       peak to peak (Cs of 14 um, Cint of 52 um); at most 0.80 mV at any corner now
   * - L3
     - An nfet switch at VREF with 1.2 V on its gate is in weak inversion at the cold corners (5 to
       17 MOhm), and k fell to 0.14 to 0.21 at fs_cold.
     - serious
     - The demodulator's switches are transmission gates, using PH1B and PH2B of CH1.
     - ``tests/test_rrl_forced.py``: k at least 0.34 at ss_cold and 0.39 at fs_cold, with 3 mV of
       opposite sign in the two cores
   * - L4
     - The integrator's gain of about 100 leaves its output over its gain between the virtual
       grounds, 1.0 mV peak to peak a core at tt for 3 mV, which follows each core's own offset.
     - moderate
     - Not changed. The term is in the residual budget of ``doc/rrl.md`` (at most 0.9 mV peak to
       peak for 3 mV), and the ripple row holds over 40 samples with it.
     - ``chopper_ia:spec:ripple_mc`` on the schematic (at most 1.11 mV over 40 samples)
   * - L5
     - With the clock held and RRL_EN high nothing sets the integrator's differential output, and
       the correction reaches its range in about 0.3 ms, 4 to 6 mV at the core's input.
     - moderate
     - RRL_EN must be low whenever the clock is held (``doc/rrl.md``). No detector of a missing
       clock is built, because the clock and RRL_EN come from the same controller outside the
       block.
     - ``core_offset`` and ``core_offset_mc`` hold RRL_EN low
   * - L6
     - The model's integrator offset reads low. With the load stack's composite gm the reviewer
       finds 0.48 to 0.51 mV against padim's 0.454 mV.
     - minor
     - Not changed in the model, which takes the stack as one finger at four times the density.
     - ``chopper_ia:spec:ripple_mc`` measures the residual with every mismatch term; padim's own
       figure is not compared with a Monte Carlo run of the integrator alone
   * - L7
     - With RRL_EN low and a triangle at OUT, the current of Cs flows through the reset gates and
       leaves 4.7 nA of correction at ss_cold (about 47 uV at the input).
     - minor
     - The reset also shorts the integrator's outputs together.
     - ``tests/test_rrl_checks.py::test_ripple_without_rrl_against_hand``: with RRL_EN low and a
       3 mV triangle the correction stays within 4.5 nA at every corner

The reviewer found sound: VREF (0.547 to 0.674 V), the tails' headroom, the load stacks' headroom,
the range (502 to 503 nA in a DC sweep), the standing draw of 246 to 250 nA at each folding node,
k at tt and ss_hot, settling at the other corners, the common-mode loops without ringing in
transients at four corners (no AC margin was run), the release from reset (at most 35 nA of kick),
leakage of the off switches at the virtual grounds, the switch charge mismatch (about 0.06 mV) and
the supply (2.2 to 2.4 uA a loop, about 37 uA in all).

A second reviewer got only the specification and the plan as changed by these findings (the
hold's current into S, the demodulator on PH1 and PH2 in transmission gates, Cs of 14 um and Cint
of 52 um). The reviewer ran the RRL cell at every corner around a core replaced by an ideal output,
and mismatch runs of its parts.

.. list-table:: Findings of the second review of the ripple-reduction loop
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - padim centred its own k, which ngspice gives 15 to 21 % lower. With 3 mV at ss_cold and the
       correction pair's Gm at 49 % of its value at balance, k comes to 0.25 to 0.27 in the
       amplifier.
     - moderate
     - ``specs/rrl.toml`` sets the centre that Cint is chosen for at 0.6, above the window's middle,
       which gave Cint of 48 um with Cs of 15 um.
     - ``tests/test_rrl_forced.py::test_release_on_differential_offset``: with 3 mV of opposite
       sign in the two cores, k is at least 0.34 (ss_cold); it was 0.26 with the window's middle
   * - M2
     - With the hold's current into S, each integrator sees +/-10 nA as a square wave in the 5 nA
       test, and each core carries 8 to 13 mV peak to peak of ripple; only equal currents in both
       cores cancel it at the differential output.
     - moderate
     - Not changed for the real leakage, which is 200 times smaller. Cs grew from 10 to 15 um, which
       halves the effect at the same k. The test runs with the current in one core too.
     - ``tests/test_rrl_checks.py::test_common_mode_with_current_into_integrator_inputs``: met with
       both cores at every corner (at most 1.76 mV peak); with core 1 only it is a listed miss at
       every corner
   * - M3
     - The hold needs 42 mV of input common mode at ss_hot to sink 10 nA, and its offset sigma of
       about 4 mV leaves a 2 sigma sample past 50 mV.
     - minor
     - Not changed. Doubling the hold's gain brought the shift to 17.5 mV, but raised the ripple in
       the 5 nA test at ff_cold from 2.9 to 3.9 mV peak to peak (1.95 mV peak, with Cs of 14 um and
       Cint of 52 um), so the hold keeps half gain.
     - the same test: at most 36.5 mV at ss_hot without mismatch
   * - M4
     - The integrator's offset from mismatch runs is 0.59 mV at sf_cold, against padim's 0.454 mV.
     - minor
     - The figure from the runs is quoted in ``doc/rrl.md``, and the gain term stays in the
       residual's sum.
     - ``chopper_ia:spec:ripple_mc`` on the schematic (at most 1.11 mV over 40 samples)
   * - M5
     - The correction pair's budget of 0.16 mV does not say whether it is a sigma or a 3 sigma
       figure; as 3 sigma it fails.
     - minor
     - It is a sigma, beside the op-amp's 0.78 mV sigma, so the core's total stays within 0.8 mV
       sigma (``doc/rrl.md``).
     - ``tests/test_rrl_checks.py::test_correction_pair_mismatch_over_samples``: 109 uV sigma
   * - M6
     - With the clock held and RRL_EN high IN has no DC path, and the correction drifts to its range;
       any testbench that holds the clock must hold RRL_EN low too.
     - minor
     - ``doc/rrl.md`` says so for every testbench, and ``netlist/core.spice`` describes the port.
     - ``core_dc``, ``core_ac`` and ``ia_loop`` hold RRL_EN low

The second reviewer found sound: the loop's sense and convergence, the range (504 to 506 nA at full
steering, 450 nA at 107 to 146 mV of gate difference), the reset (FA and FB equal within 3 pA), the
headroom of every tail, the integrator's gain (110 to 121), the common-mode loops after release
(no ringing), the release kick (about 3 nA), the demodulator's timing against the clock, the
leakage and switch charge at the virtual grounds, and the supply (2.26 to 2.35 uA a loop).

Second simulation of the searched core
--------------------------------------

A second simulation of the searched core, made for the release 2 review and written apart from
``padim verify`` (Middlebrook's double injection), found the case below.

.. list-table:: Finding of the second simulation
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - At ff -40 C with 0.5 pF the loop gain stays near one from 2 to 5 MHz and the gain margin is
       4.7 dB (5.4 dB at sf -40 C, 7.7 dB at tt), with the nulling zero at the crossover; 1.2 times
       Rz took the phase margin from 67 to 19 degrees. The sizing also held Cc and Rz at their
       drawn values, while ``res_high_po`` and the MiM capacitor move with the corner's resistor
       and capacitor sections and with temperature.
     - serious
     - Both op-amp models and ``padim verify`` give the gain margin at every corner and load, and
       ``specs/core.toml`` and ``specs/classab.toml`` hold it to at least 10 dB. ``padim passives``
       measures the MiM capacitor and ``res_high_po_0p69`` at every locked corner, the core's model
       takes Cc and Rz as drawn devices at their corner's values, the sizing writes them as kit
       devices, and ``padim verify`` simulates them with each corner's resistor and capacitor
       sections. Rz is a search variable. The class-AB op-amp's model still holds ideal passives
       and its committed sizing is not re-sized (``padim:passives:classab``).
     - ``tests/test_smallsignal.py`` and ``tests/test_verify.py``: three equal poles with the
       gain margin 0.1 dB each side of the row by hand, a loop whose phase never crosses -180
       degrees, which is refused in the model and no pass in ``padim verify``;
       ``tests/test_passives.py``: a third size of each passive at ss_hot against a direct run;
       ``padim verify sizing/core.toml``: the gain margin met in ngspice at every corner and load
       (10.58 dB at ss_cold with 0.5 pF, the least), 0.3 to 1.6 dB above the model; the model's
       9.04 dB there is listed (``padim:size:core:gain_margin_db_0p5p:ss_cold``); the class-AB
       op-amp's nine misses of the row are listed (``padim:verify:classab:gain_margin_db_*``)
