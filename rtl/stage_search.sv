// Stage search

`timescale 1ns / 1ps

module stage_search #(
    parameter int DWELL_CYCLES = 8192,
    parameter int RETRY_CYCLES = 327680
) (
    input  logic       clk,
    input  logic       por_n,
    input  logic       rail_good,
    output logic [4:2] en_c,
    output logic [4:2] en_g,
    output logic [4:1] en_s,
    output logic [2:0] stages
);

    localparam int LONGEST = (DWELL_CYCLES > RETRY_CYCLES) ? DWELL_CYCLES : RETRY_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);
    localparam logic [TIMER_BITS-1:0] DWELL_END = TIMER_BITS'(DWELL_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] RETRY_END = TIMER_BITS'(RETRY_CYCLES - 1);

    // Switch enables of a count, {en_c, en_g, en_s}
    function automatic logic [9:0] switch_enables(input logic [2:0] count);
        case (count)
            3'd1:    switch_enables = {3'b000, 3'b111, 4'b1111};
            3'd2:    switch_enables = {3'b101, 3'b010, 4'b1010};
            3'd3:    switch_enables = {3'b011, 3'b100, 4'b0100};
            default: switch_enables = {3'b111, 3'b000, 4'b1000};
        endcase
    endfunction

    localparam logic [9:0] TAPS = {3'b000, 3'b000, 4'b1111};

    // Synchronise the release of reset
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise rail_good
    logic [1:0] good_sync;
    logic       good;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            good_sync <= 2'b00;
        else
            good_sync <= {good_sync[0], rail_good};
    end

    assign good = good_sync[1];

    // Search state
    logic [2:0]            count, count_next;
    logic [2:0]            failed, failed_next;
    logic                  settled, settled_next;
    logic [TIMER_BITS-1:0] timer, timer_next;

    // A failed count is held in failed (zero for none) only while the search waits at four
    // for the rail to recover. Every new search starts with it cleared, because a count
    // remembered from an earlier search would send the search back to a count that the
    // present input power can no longer hold.
    always_comb begin
        count_next   = count;
        failed_next  = failed;
        settled_next = settled;
        timer_next   = timer + 1'b1;

        if (!good) begin
            timer_next = '0;
            if (settled) begin
                count_next   = 3'd4;
                failed_next  = 3'd0;
                settled_next = 1'b0;
            end else if (count != 3'd4) begin
                count_next  = 3'd4;
                failed_next = (failed == 3'd0 || count < failed) ? count : failed;
            end
        end else if (settled) begin
            if (count == 3'd1) begin
                timer_next = timer;
            end else if (timer == RETRY_END) begin
                count_next   = count - 1'b1;
                settled_next = 1'b0;
                timer_next   = '0;
            end
        end else if (timer == DWELL_END) begin
            timer_next = '0;
            if (failed != 3'd0) begin
                count_next   = (failed >= 3'd3) ? 3'd4 : failed + 1'b1;
                failed_next  = 3'd0;
                settled_next = 1'b1;
            end else if (count == 3'd1) begin
                settled_next = 1'b1;
            end else begin
                count_next = count - 1'b1;
            end
        end
    end

    // Add the new count's taps for one cycle before the chain and ground switches move.
    // Every word that is held for a clock then leaves each stage in a chain to a tap,
    // parked on vss, or between two taps. Dropping a tap or a chain switch for a clock
    // instead lets a stage stack its open-circuit voltage above the rail.
    logic [9:0] enables, target, enables_next;

    assign enables = {en_c, en_g, en_s};
    assign target  = switch_enables(count_next);

    always_comb
        if ((target & TAPS & ~enables) != '0)
            enables_next = enables | (target & TAPS);
        else
            enables_next = target;

    // Register the state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count              <= 3'd4;
            failed             <= 3'd0;
            settled            <= 1'b0;
            timer              <= '0;
            {en_c, en_g, en_s} <= switch_enables(3'd4);
        end else begin
            count              <= count_next;
            failed             <= failed_next;
            settled            <= settled_next;
            timer              <= timer_next;
            {en_c, en_g, en_s} <= enables_next;
        end
    end

    assign stages = count;

endmodule
