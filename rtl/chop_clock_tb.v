// Chop clock testbench
//
// Runs chop_clock for PERIODS chop periods and prints every edge of the four phases with its
// time in ns, each change with its dead time and overlap, and the least and greatest period, dead
// time and overlap. A pass ends in a line that begins with PASS. A failure ends in $fatal with a
// message that begins with FAIL, so vvp exits with 1 and prints the time and scope of the call
// after it.

`timescale 1ns / 1ps

module chop_clock_tb;

    // Expected phases in ns, and the length of the run
    parameter real MASTER_NS = 5.0;
    parameter real PERIOD_NS = 20000.0;
    parameter real DEAD_NS = 20.0;
    parameter real OVERLAP_NS = 10.0;
    parameter integer PERIODS = 3;

    // Counts of the clock under test
    parameter integer DIVIDE = $rtoi(PERIOD_NS / MASTER_NS + 0.5);
    parameter integer DEAD = $rtoi(DEAD_NS / MASTER_NS + 0.5);
    parameter integer OVERLAP = $rtoi(OVERLAP_NS / MASTER_NS + 0.5);

    // The first change, into phase 1, comes a quarter period after the start, where the XSPICE
    // clock has its first one. A measured time must equal the expected one within 1 ps, the
    // precision of the timescale.
    localparam real START_NS = PERIOD_NS / 4.0;
    localparam real STOP_NS = PERIODS * PERIOD_NS;
    localparam integer CHANGES = 2 * PERIODS;
    localparam integer LOG_SIZE = 8 * CHANGES + 64;
    localparam real EXACT_NS = 0.001;

    reg clk = 1'b0;
    reg reset = 1'b1;
    wire ph1, ph2, pm1, pm2;

    chop_clock #(
        .DIVIDE(DIVIDE),
        .DEAD(DEAD),
        .OVERLAP(OVERLAP)
    ) clock (
        .clk(clk),
        .reset(reset),
        .ph1(ph1),
        .ph2(ph2),
        .pm1(pm1),
        .pm2(pm2)
    );

    // Master clock, rising at every multiple of MASTER_NS
    initial begin
        #(MASTER_NS / 2.0);
        forever #(MASTER_NS / 2.0) clk = ~clk;
    end

    // Release the reset half a master period before the first change
    initial #(START_NS - MASTER_NS / 2.0) reset = 1'b0;

    // Edge log
    real edge_time [0:LOG_SIZE-1];
    integer edge_phase [0:LOG_SIZE-1];
    integer edge_level [0:LOG_SIZE-1];
    integer edges = 0;
    integer known [0:3];
    integer unknown = 0;

    function automatic string phase_name(input integer phase);
        case (phase)
            0: phase_name = "ph1";
            1: phase_name = "ph2";
            2: phase_name = "pm1";
            default: phase_name = "pm2";
        endcase
    endfunction

    initial for (int p = 0; p < 4; p++) known[p] = 0;

    task automatic note(input integer phase, input reg level);
        if (level !== 1'b0 && level !== 1'b1) begin
            if (known[phase] != 0) unknown++;
        end else if (known[phase] == 0) begin
            known[phase] = 1;
            $display("initial %s %0d", phase_name(phase), level);
        end else begin
            $display("edge %s %0d %.3f", phase_name(phase), level, $realtime);
            if (edges < LOG_SIZE) begin
                edge_time[edges] = $realtime;
                edge_phase[edges] = phase;
                edge_level[edges] = level;
            end
            edges++;
        end
    endtask

    always @(ph1) note(0, ph1);
    always @(ph2) note(1, ph2);
    always @(pm1) note(2, pm1);
    always @(pm2) note(3, pm2);

    // States between master edges
    integer both_ph = 0;
    integer no_pm = 0;
    integer unled = 0;
    integer samples = 0;

    always @(negedge clk) begin
        if (!reset) begin
            samples++;
            if (^{ph1, ph2, pm1, pm2} === 1'bx)
                unknown++;
            if (ph1 && ph2)
                both_ph++;
            if (!pm1 && !pm2)
                no_pm++;
            if ((ph1 && !pm1) || (ph2 && !pm2))
                unled++;
        end
    end

    // Failures
    integer failures = 0;
    string first_failure = "";

    task automatic check(input reg condition, input string message);
        if (!condition) begin
            if (failures == 0)
                first_failure = message;
            failures++;
            $display("failed: %s", message);
        end
    endtask

    function automatic reg near(input real value, input real expected);
        near = value - expected < EXACT_NS && expected - value < EXACT_NS;
    endfunction

    // Times of each phase's edges in order
    real times [0:3][0:LOG_SIZE-1];
    integer levels [0:3][0:LOG_SIZE-1];
    integer counts [0:3];

    // Measure every change
    initial begin : measure
        integer into, out_ph, in_ph, out_pm, in_pm;
        real ph_break, ph_make, pm_make, pm_break, dead, overlap, offset, start, first, interval;
        real dead_least, dead_greatest, overlap_least, overlap_greatest;
        real period_least, period_greatest;
        integer intervals, usable;

        #(STOP_NS);
        $display("run: %0d chop periods of %.3f ns, master %.3f ns, DIVIDE %0d, DEAD %0d, OVERLAP %0d",
                 PERIODS, PERIOD_NS, MASTER_NS, DIVIDE, DEAD, OVERLAP);

        // Sort the log by phase
        for (int p = 0; p < 4; p++) counts[p] = 0;
        check(edges <= LOG_SIZE, $sformatf("%0d edges overflow the log of %0d", edges, LOG_SIZE));
        for (int e = 0; e < edges && e < LOG_SIZE; e++) begin
            times[edge_phase[e]][counts[edge_phase[e]]] = edge_time[e];
            levels[edge_phase[e]][counts[edge_phase[e]]] = edge_level[e];
            counts[edge_phase[e]]++;
        end
        for (int p = 0; p < 4; p++) begin
            check(known[p] != 0, $sformatf("%s never has a level", phase_name(p)));
            check(counts[p] == CHANGES,
                  $sformatf("%s has %0d edges, not %0d", phase_name(p), counts[p], CHANGES));
        end

        // Check each change
        dead_least = 1e30;
        dead_greatest = -1e30;
        overlap_least = 1e30;
        overlap_greatest = -1e30;
        usable = CHANGES;
        for (int p = 0; p < 4; p++)
            if (counts[p] < usable) usable = counts[p];
        for (int k = 0; k < usable; k++) begin
            into = k % 2 == 0 ? 1 : 2;
            in_ph = into == 1 ? 0 : 1;
            out_ph = 1 - in_ph;
            in_pm = in_ph + 2;
            out_pm = out_ph + 2;
            check(levels[out_ph][k] == 0 && levels[in_ph][k] == 1
                  && levels[in_pm][k] == 1 && levels[out_pm][k] == 0,
                  $sformatf("change %0d into phase %0d has the levels %s %0d, %s %0d, %s %0d, %s %0d",
                            k + 1, into, phase_name(out_ph), levels[out_ph][k], phase_name(in_ph),
                            levels[in_ph][k], phase_name(in_pm), levels[in_pm][k], phase_name(out_pm),
                            levels[out_pm][k]));
            ph_break = times[out_ph][k];
            ph_make = times[in_ph][k];
            pm_make = times[in_pm][k];
            pm_break = times[out_pm][k];
            dead = ph_make - ph_break;
            overlap = pm_break - pm_make;
            offset = (pm_make + pm_break) / 2.0 - (ph_break + ph_make) / 2.0;
            start = START_NS + k * PERIOD_NS / 2.0;
            first = ph_break < pm_make ? ph_break : pm_make;
            if (ph_make < first) first = ph_make;
            if (pm_break < first) first = pm_break;
            $display({"change %0d into phase %0d: %s falls %.3f, %s rises %.3f, %s falls %.3f, ",
                      "%s rises %.3f, dead time %.3f ns, overlap %.3f ns"},
                     k + 1, into, phase_name(out_ph), ph_break, phase_name(in_pm), pm_make,
                     phase_name(out_pm), pm_break, phase_name(in_ph), ph_make, dead, overlap);
            if (dead < dead_least) dead_least = dead;
            if (dead > dead_greatest) dead_greatest = dead;
            if (overlap < overlap_least) overlap_least = overlap;
            if (overlap > overlap_greatest) overlap_greatest = overlap;

            // Order and spacing of the four edges
            check(ph_break <= ph_make, $sformatf("change %0d: %s rises %.3f ns before %s falls",
                  k + 1, phase_name(in_ph), ph_break - ph_make, phase_name(out_ph)));
            check(pm_make < pm_break, $sformatf("change %0d: %s falls %.3f ns before %s rises",
                  k + 1, phase_name(out_pm), pm_make - pm_break, phase_name(in_pm)));
            check(near(dead, DEAD_NS), $sformatf("change %0d: dead time %.3f ns, not %.3f ns",
                  k + 1, dead, DEAD_NS));
            check(near(overlap, OVERLAP_NS), $sformatf("change %0d: overlap %.3f ns, not %.3f ns",
                  k + 1, overlap, OVERLAP_NS));
            check(near(offset, 0.0), $sformatf("change %0d: CH2 changes %.3f ns after the middle of CH1",
                  k + 1, offset));
            check(near(first, start), $sformatf("change %0d begins at %.3f ns, not %.3f ns",
                  k + 1, first, start));
        end

        // Period of every phase
        period_least = 1e30;
        period_greatest = -1e30;
        intervals = 0;
        for (int p = 0; p < 4; p++) begin
            for (int k = 0; k + 2 < counts[p]; k++) begin
                interval = times[p][k + 2] - times[p][k];
                intervals++;
                if (interval < period_least) period_least = interval;
                if (interval > period_greatest) period_greatest = interval;
                check(near(interval, PERIOD_NS), $sformatf("%s period %.3f ns, not %.3f ns",
                      phase_name(p), interval, PERIOD_NS));
            end
        end
        check(intervals > 0, "no whole period was seen");

        // States sampled between master edges
        check(samples > 0, "no state was sampled");
        check(unknown == 0, $sformatf("%0d unknown levels after the reset", unknown));
        check(both_ph == 0, $sformatf("ph1 and ph2 both high in %0d of %0d samples", both_ph, samples));
        check(no_pm == 0, $sformatf("pm1 and pm2 both low in %0d of %0d samples", no_pm, samples));
        check(unled == 0, $sformatf("a PH phase is high while its PM phase is low in %0d of %0d samples",
              unled, samples));

        $display("measured period %.3f to %.3f ns over %0d intervals", period_least, period_greatest,
                 intervals);
        $display("measured dead time %.3f to %.3f ns over %0d changes", dead_least, dead_greatest,
                 usable);
        $display("measured overlap %.3f to %.3f ns over %0d changes", overlap_least, overlap_greatest,
                 usable);
        $display("sampled %0d states: ph1 and ph2 both high %0d, pm1 and pm2 both low %0d",
                 samples, both_ph, no_pm);
        if (failures == 0) begin
            $display("PASS: chop_clock, %0d changes with dead time %.3f ns, overlap %.3f ns, period %.3f ns",
                     CHANGES, dead_least, overlap_least, period_least);
            $finish(0);
        end
        $fatal(1, "FAIL: chop_clock, %0d failed checks, the first: %s", failures, first_failure);
    end

endmodule
