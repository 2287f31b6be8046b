// Stage search

`timescale 1ns / 1ps

module stage_search #(
    parameter int DWELL_CYCLES = 8192,
    parameter int RETRY_CYCLES = 327680,
    parameter int SETTLE_CYCLES = 1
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
    localparam int HOLD_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam logic [HOLD_BITS-1:0] HOLD_END = HOLD_BITS'(SETTLE_CYCLES - 1);

    // Count one stays a state of the network, but a single stage across the rail overstresses its own
    // devices, so the search never goes below two.
    localparam logic [2:0] FEWEST = 3'd2;

    // Enable words {en_c, en_g, en_s} of the counts and of the paths between them
    localparam logic [9:0] P0  = 10'b101_010_1010;
    localparam logic [9:0] P1  = 10'b001_010_1010;
    localparam logic [9:0] P2  = 10'b001_010_0010;
    localparam logic [9:0] P3  = 10'b001_110_0010;
    localparam logic [9:0] P4  = 10'b001_100_0010;
    localparam logic [9:0] P5  = 10'b001_100_0110;
    localparam logic [9:0] P6  = 10'b011_100_0110;
    localparam logic [9:0] P7  = 10'b011_100_0100;
    localparam logic [9:0] P8  = 10'b011_000_0100;
    localparam logic [9:0] P9  = 10'b011_000_1100;
    localparam logic [9:0] P10 = 10'b111_000_1100;
    localparam logic [9:0] P11 = 10'b111_000_1000;
    localparam logic [9:0] R1  = 10'b001_000_1010;
    localparam logic [9:0] R2  = 10'b001_000_1110;
    localparam logic [9:0] R3  = 10'b011_000_1110;
    localparam logic [9:0] R4  = 10'b111_000_1110;

    function automatic logic [9:0] count_word(input logic [2:0] count);
        case (count)
            3'd2:    count_word = P0;
            3'd3:    count_word = P7;
            default: count_word = P11;
        endcase
    endfunction

    // Next word on the way to a count, one switch a clock. Every step is an edge of the path graph,
    // so a move that is turned round part way (rail_good fell) stays on safe words.
    function automatic logic [9:0] step_toward(input logic [9:0] word, input logic [2:0] count);
        step_toward = P11;
        case (count)
            3'd2:
                case (word)
                    P11:     step_toward = P10;
                    P10:     step_toward = P9;
                    P9:      step_toward = P8;
                    P8:      step_toward = P7;
                    P7:      step_toward = P6;
                    P6:      step_toward = P5;
                    P5:      step_toward = P4;
                    P4:      step_toward = P3;
                    P3:      step_toward = P2;
                    P2:      step_toward = P1;
                    P1:      step_toward = P0;
                    P0:      step_toward = P0;
                    R1:      step_toward = P1;
                    R2:      step_toward = R1;
                    R3:      step_toward = R2;
                    R4:      step_toward = R3;
                    default: step_toward = P11;
                endcase
            3'd3:
                case (word)
                    P11:     step_toward = P10;
                    P10:     step_toward = P9;
                    P9:      step_toward = P8;
                    P8:      step_toward = P7;
                    P7:      step_toward = P7;
                    P6:      step_toward = P7;
                    P5:      step_toward = P6;
                    P4:      step_toward = P5;
                    P3:      step_toward = P4;
                    P2:      step_toward = P3;
                    P1:      step_toward = P2;
                    P0:      step_toward = P1;
                    R1:      step_toward = R2;
                    R2:      step_toward = R3;
                    R3:      step_toward = R4;
                    R4:      step_toward = P10;
                    default: step_toward = P11;
                endcase
            default:
                case (word)
                    P11:     step_toward = P11;
                    P10:     step_toward = P11;
                    P9:      step_toward = P10;
                    P8:      step_toward = P9;
                    P7:      step_toward = P8;
                    P6:      step_toward = P7;
                    P5:      step_toward = P6;
                    P4:      step_toward = P5;
                    P3:      step_toward = P4;
                    P2:      step_toward = P3;
                    P1:      step_toward = R1;
                    P0:      step_toward = P1;
                    R1:      step_toward = R2;
                    R2:      step_toward = R3;
                    R3:      step_toward = R4;
                    R4:      step_toward = P10;
                    default: step_toward = P11;
                endcase
        endcase
    endfunction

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
    logic [9:0]            word, word_next;
    logic [HOLD_BITS-1:0]  hold, hold_next;
    logic                  moving;

    assign moving = word != count_word(count);

    // A failed count is held in failed (zero for none) only while the search waits at four
    // for the rail to recover. Every new search starts with it cleared, because a count
    // remembered from an earlier search would send the search back to a count that the
    // present input power can no longer hold. A move cut short by rail_good counts as a
    // failure of the count that it was moving to. The dwell and the retry interval are
    // timed from the clock on which the enables reach the count's word.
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
        end else if (moving) begin
            timer_next = '0;
        end else if (settled) begin
            if (count == FEWEST) begin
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
            end else if (count == FEWEST) begin
                settled_next = 1'b1;
            end else begin
                count_next = count - 1'b1;
            end
        end
    end

    // Hold each word of a move for SETTLE_CYCLES clocks, so that the end of a stage that a switch
    // has just released settles to the stage's own open-circuit voltage before the next switch moves.
    always_comb begin
        word_next = (hold == HOLD_END) ? step_toward(word, count_next) : word;
        if (word_next != word)
            hold_next = '0;
        else if (hold == HOLD_END)
            hold_next = hold;
        else
            hold_next = hold + 1'b1;
    end

    // Register the state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count   <= 3'd4;
            failed  <= 3'd0;
            settled <= 1'b0;
            timer   <= '0;
            word    <= P11;
            hold    <= HOLD_END;
        end else begin
            count   <= count_next;
            failed  <= failed_next;
            settled <= settled_next;
            timer   <= timer_next;
            word    <= word_next;
            hold    <= hold_next;
        end
    end

    assign {en_c, en_g, en_s} = word;
    assign stages = count;

endmodule
