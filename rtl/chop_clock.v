// Chop clock phases

`timescale 1ns / 1ps

module chop_clock #(
    parameter integer DIVIDE = 4000,
    parameter integer DEAD = 4,
    parameter integer OVERLAP = 2
) (
    input  wire clk,
    input  wire reset,
    output reg  ph1,
    output reg  ph2,
    output reg  pm1,
    output reg  pm2
);

    // Edge positions within a change
    localparam integer HALF = DIVIDE / 2;
    localparam integer WIDEST = DEAD > OVERLAP ? DEAD : OVERLAP;
    localparam integer PH_BREAK = (WIDEST - DEAD) / 2;
    localparam integer PH_MAKE = (WIDEST + DEAD) / 2;
    localparam integer PM_MAKE = (WIDEST - OVERLAP) / 2;
    localparam integer PM_BREAK = (WIDEST + OVERLAP) / 2;
    localparam integer WIDTH = $clog2(DIVIDE);

    // Refuse parameters that the phases cannot follow
    initial begin
        if (DIVIDE % 2 != 0)
            $fatal(1, "chop_clock: DIVIDE must be even, not %0d", DIVIDE);
        if (DEAD < 0 || OVERLAP < 1)
            $fatal(1, "chop_clock: DEAD must be at least 0 and OVERLAP at least 1");
        if ((DEAD - OVERLAP) % 2 != 0)
            $fatal(1, "chop_clock: DEAD and OVERLAP must both be even or both be odd");
        if (WIDEST >= HALF)
            $fatal(1, "chop_clock: a change must end within its half period");
    end

    // The chop square wave, high in the first half period, as seen DELAY periods late
    function automatic delayed_square(input integer position, input integer delay);
        delayed_square = (position + DIVIDE - delay) % DIVIDE < HALF;
    endfunction

    reg  [WIDTH-1:0] count;
    wire [WIDTH-1:0] count_next;

    // Hold the last count in reset, which leaves the outputs in phase 2
    assign count_next = reset ? DIVIDE - 1
                      : count == DIVIDE - 1 ? 0
                      : count + 1;

    // Phases from two delayed copies each
    always @(posedge clk) begin
        count <= count_next;
        ph1 <= delayed_square(count_next, PH_BREAK) && delayed_square(count_next, PH_MAKE);
        ph2 <= !delayed_square(count_next, PH_BREAK) && !delayed_square(count_next, PH_MAKE);
        pm1 <= delayed_square(count_next, PM_MAKE) || delayed_square(count_next, PM_BREAK);
        pm2 <= !(delayed_square(count_next, PM_MAKE) && delayed_square(count_next, PM_BREAK));
    end

endmodule
