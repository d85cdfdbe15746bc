`timescale 1ns / 1ps

// The release output is named rel because release is a reserved word in
// SystemVerilog. The generated SPICE subcircuit names the pin release.
module hazwake_seq #(
    parameter int RELEASE_COUNT = 72,
    parameter int QUALIFY_COUNT = 40,
    parameter int CAPLESS_RELEASE_COUNT = 16,
    parameter int CAPLESS_QUALIFY_COUNT = 8
) (
    input  logic clk,
    input  logic en,
    input  logic pgood,
    input  logic capless,
    output logic rel,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(RELEASE_COUNT + 1);
    localparam int QUALIFY_WIDTH = $clog2(QUALIFY_COUNT + 1);

    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] pgood_sync;
    logic pgood_stable;
    logic [COUNT_WIDTH-1:0] count;
    logic [QUALIFY_WIDTH-1:0] qualify;
    logic capless_mode;
    logic count_done;
    logic [QUALIFY_WIDTH-1:0] qualify_start;
    logic qualified_next;

    // Reset synchroniser, cleared at once by en low. The capless strap is
    // sampled with it on every edge up to the one that lets reset go, and
    // then held until en falls, so a strap that moves during a frame changes
    // nothing.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            reset_sync <= '0;
            capless_mode <= 1'b0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            if (!reset_sync[1]) capless_mode <= capless;
        end
    end
    assign reset_n = reset_sync[1];

    // pgood synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pgood_sync <= '0;
        else pgood_sync <= {pgood_sync[0], pgood};
    end
    assign pgood_stable = pgood_sync[1];

    // release count, saturating at the longer count in either mode
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else if (count != COUNT_WIDTH'(RELEASE_COUNT)) count <= count + 1'b1;
    end

    // true on the edge that brings the count to the mode's release count, and after it
    assign count_done = capless_mode ? count >= COUNT_WIDTH'(CAPLESS_RELEASE_COUNT - 1)
                                     : count >= COUNT_WIDTH'(RELEASE_COUNT - 1);

    // Release is a flop of its own, because a decode of the count can
    // glitch and would briefly select the normal current limit. It waits
    // for pgood_stable, one synchronised sample of pgood, and once set it
    // holds until reset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) rel <= 1'b0;
        else if (count_done && pgood_stable) rel <= 1'b1;
    end

    // Consecutive cycles of pgood, saturating. The capless mode starts the
    // count closer to its end, so both modes share one compare. pgood_stable
    // is low for the first two clocks after reset, so the start value is
    // loaded before the count begins.
    assign qualify_start = capless_mode ? QUALIFY_WIDTH'(QUALIFY_COUNT - CAPLESS_QUALIFY_COUNT) : '0;
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) qualify <= '0;
        else if (!pgood_stable) qualify <= qualify_start;
        else if (qualify != QUALIFY_WIDTH'(QUALIFY_COUNT)) qualify <= qualify + 1'b1;
    end

    // Ready also looks at the first pgood stage, so it falls on the same
    // edge as pgood_stable and is never high while pgood_stable is low.
    assign qualified_next = qualify >= QUALIFY_WIDTH'(QUALIFY_COUNT - 1);
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ready <= 1'b0;
        else ready <= rel && qualified_next && pgood_stable && pgood_sync[0];
    end

endmodule
