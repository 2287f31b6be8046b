// Stage search directed testbench

`timescale 1ns / 1ps

module tb_stage_search;

    // Run with the product timers, or with short ones given here
    parameter int PRODUCT_TIMERS = 1;
    parameter int SHORT_DWELL = 64;
    parameter int SHORT_RETRY = 2000;

    localparam int PRODUCT_DWELL = 8192;
    localparam int PRODUCT_RETRY = 327680;

    // 20 ms at 32.768 kHz is 655 cycles, the longest rail recharge after a return
    localparam int RECHARGE_CYCLES = 700;
    localparam int WATCHDOG_CYCLES = 4_000_000;

    logic       clk = 1'b0;
    logic       por_n;
    logic       rail_good = 1'b0;
    logic [4:2] en_c;
    logic [4:2] en_g;
    logic [4:1] en_s;
    logic [2:0] stages;

    int dwell;
    int retry;
    int cycle = 0;
    int failures = 0;
    logic [12:0] unknown_seen = '0;
    logic [4:1] counts_seen = '0;
    bit checking = 1'b0;

    always #5 clk = ~clk;

    // Device under test
    if (PRODUCT_TIMERS != 0) begin : g_dut
        stage_search dut (
            .clk(clk), .por_n(por_n), .rail_good(rail_good),
            .en_c(en_c), .en_g(en_g), .en_s(en_s), .stages(stages)
        );
    end else begin : g_dut
        stage_search #(.DWELL_CYCLES(SHORT_DWELL), .RETRY_CYCLES(SHORT_RETRY)) dut (
            .clk(clk), .por_n(por_n), .rail_good(rail_good),
            .en_c(en_c), .en_g(en_g), .en_s(en_s), .stages(stages)
        );
    end

    // Switches that each count turns on, by name
    function automatic logic [9:0] table_enables(input int count);
        logic c2, c3, c4, g2, g3, g4, s1, s2, s3, s4;
        {c2, c3, c4, g2, g3, g4, s1, s2, s3, s4} = '0;
        case (count)
            4:       {c2, c3, c4, s4} = '1;
            3:       {c2, c3, g4, s3} = '1;
            2:       {c2, g3, c4, s2, s4} = '1;
            1:       {g2, g3, g4, s1, s2, s3, s4} = '1;
            default: return 'x;
        endcase
        return {c4, c3, c2, g4, g3, g2, s4, s3, s2, s1};
    endfunction

    localparam logic [9:0] TAPS = 10'b000_000_1111;

    // Words that the stress testbench holds at 0 dBm: the four counts, and each change
    // of count that the search makes with the new count's taps added to the old word
    function automatic bit safe_word(input logic [9:0] word);
        logic [9:0] held [9];
        bit found;
        held = '{table_enables(4), table_enables(4) | (table_enables(3) & TAPS),
                 table_enables(4) | (table_enables(2) & TAPS), table_enables(3),
                 table_enables(3) | (table_enables(4) & TAPS), table_enables(3) | (table_enables(2) & TAPS),
                 table_enables(2), table_enables(2) | (table_enables(1) & TAPS), table_enables(1)};
        found = 1'b0;
        foreach (held[i])
            if (word === held[i])
                found = 1'b1;
        return found;
    endfunction

    // Expected enables: for one cycle after a change of count the old word with the new
    // count's taps added, where it lacked any, then the new count's word
    logic [2:0] last_stages = 3'd4;
    logic [9:0] last_word = 10'b111_000_1000;
    logic [9:0] expected;

    // Reset goes straight to four stages
    always @(negedge por_n) begin
        last_stages = 3'd4;
        last_word = table_enables(4);
    end
    always_comb
        if (stages !== last_stages && last_stages >= 3'd1 && last_stages <= 3'd4
                && (table_enables(stages) & TAPS & ~last_word) != '0)
            expected = last_word | (table_enables(stages) & TAPS);
        else
            expected = table_enables(stages);

    task automatic fail(input string what);
        failures++;
        $display("FAIL cycle %0d: %s (stages %0d)", cycle, what, stages);
    endtask

    // Check every output bit and the table
    task automatic check_outputs(input string where);
        logic [12:0] outputs;
        outputs = {en_c, en_g, en_s, stages};
        for (int i = 0; i < 13; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i])
                    $display("FAIL cycle %0d: output bit %0d unknown %s", cycle, i, where);
                unknown_seen[i] = 1'b1;
            end
        end
        if (^outputs === 1'bx)
            return;
        if (stages < 3'd1 || stages > 3'd4) begin
            fail($sformatf("stage count out of range %s", where));
        end else if (!safe_word({en_c, en_g, en_s})) begin
            fail($sformatf("enables %b %b %b are no safe word %s", en_c, en_g, en_s, where));
        end else if ({en_c, en_g, en_s} !== expected) begin
            fail($sformatf("enables %b %b %b do not match the table %s", en_c, en_g, en_s, where));
        end else begin
            counts_seen[stages] = 1'b1;
        end
    endtask

    always @(negedge clk) begin
        cycle++;
        if (checking) begin
            if (^{en_c, en_g, en_s, stages} === 1'bx || {en_c, en_g, en_s} !== expected
                    || !safe_word({en_c, en_g, en_s}))
                check_outputs("");
            else
                counts_seen[stages] = 1'b1;
        end
        last_stages = stages;
        last_word = {en_c, en_g, en_s};
        if (cycle > WATCHDOG_CYCLES) begin
            $display("watchdog: the sequence did not end");
            $finish;
        end
    end

    task automatic expect_hold(input int cycles, input int count, input string what);
        for (int i = 0; i < cycles; i++) begin
            @(negedge clk);
            if (stages !== 3'(count)) begin
                fail(what);
                return;
            end
        end
    endtask

    // Wait for the count to change, and check when and to what
    task automatic expect_change(input int earliest, input int latest, input int count, input string what);
        logic [2:0] previous;
        previous = stages;
        for (int waited = 1; waited <= latest; waited++) begin
            @(negedge clk);
            if (stages !== previous) begin
                if (waited < earliest)
                    fail($sformatf("%s, %0d cycles early", what, earliest - waited));
                else if (stages !== 3'(count))
                    fail($sformatf("%s, went to %0d instead of %0d", what, stages, count));
                return;
            end
        end
        fail($sformatf("%s, no change within %0d cycles", what, latest));
    endtask

    task automatic drop_rail_good(input string what);
        rail_good = 1'b0;
        expect_change(1, 3, 4, what);
    endtask

    initial begin
        int low_cycles;
        int raised;

        // Assert reset before the first clock edge
        #1 por_n = 1'b0;
        #1;
        check_outputs("while reset is asserted before the first clock edge");
        if (stages !== 3'd4)
            fail("reset does not give four stages");
        checking = 1'b1;
        dwell = g_dut.dut.DWELL_CYCLES;
        retry = g_dut.dut.RETRY_CYCLES;
        $display("search bench: dwell %0d cycles, retry %0d cycles", dwell, retry);
        if (PRODUCT_TIMERS != 0 && (dwell != PRODUCT_DWELL || retry != PRODUCT_RETRY))
            fail("default timers are not the product values");
        low_cycles = (3 * dwell > RECHARGE_CYCLES) ? 3 * dwell : RECHARGE_CYCLES;

        // Release reset between edges
        repeat (4) @(negedge clk);
        por_n = 1'b1;
        expect_hold(4, 4, "count moved during reset release");

        // Hold rail_good low after reset
        $display("search bench: rail_good low after reset");
        expect_hold(low_cycles, 4, "stepped while rail_good was low after reset");

        // Step down after each dwell
        $display("search bench: steps down after the dwell");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "first step down");
        expect_change(dwell, dwell + 3, 2, "second step down");

        // Return at once, wait out the recharge, settle one above
        $display("search bench: count two fails");
        @(negedge clk);
        drop_rail_good("return to four when count two fails");
        expect_hold(low_cycles, 4, "stepped while rail_good stayed low after a return");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "settle one above the failed count");
        expect_hold(4 * dwell, 3, "settled count moved with rail_good high");

        // Power drop: the settled count fails and a new search starts
        $display("search bench: settled count three fails");
        drop_rail_good("return to four when the settled count fails");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after the settled count failed");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "new search steps to three");
        repeat (dwell / 2) @(negedge clk);
        drop_rail_good("return to four when three fails in the new search");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge in the new search");
        rail_good = 1'b1;
        raised = cycle;
        expect_hold(4 * dwell, 4, "did not settle at four once three failed in the new search");

        // Retry that fails, then settle again at four
        $display("search bench: retry from four while the power is still low");
        expect_change(dwell + retry + 2 - (cycle - raised), dwell + retry + 5 - (cycle - raised), 3,
                      "retry one count lower after the retry interval");
        repeat (dwell / 2) @(negedge clk);
        drop_rail_good("return to four when the retried count fails");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after a failed retry");
        rail_good = 1'b1;
        raised = cycle;
        expect_hold(4 * dwell, 4, "did not settle at four after a failed retry");

        // Retry after the power rose, then the normal dwell down to one
        $display("search bench: retry from four after the power rose");
        expect_change(dwell + retry + 2 - (cycle - raised), dwell + retry + 5 - (cycle - raised), 3,
                      "retry one count lower after the power rose");
        expect_change(dwell, dwell + 3, 2, "step down to two after a retry");
        expect_change(dwell, dwell + 3, 1, "step down to one after a retry");
        expect_hold(retry + 2 * dwell, 1, "count one moved with rail_good high");

        // Reset in the middle of a search
        $display("search bench: reset at count one");
        #2 por_n = 1'b0;
        #1;
        check_outputs("just after reset was asserted between edges");
        if (stages !== 3'd4)
            fail("reset between edges does not return to four at once");
        repeat (3) @(negedge clk);
        por_n = 1'b1;
        expect_change(dwell + 2, dwell + 6, 3, "first step after a second reset");

        // Report
        if (counts_seen !== 4'b1111)
            fail($sformatf("not every count was checked against the table (%b)", counts_seen));
        $display("search bench finished after %0d cycles", cycle);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
