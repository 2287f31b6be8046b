// Stage search directed testbench

`timescale 1ns / 1ps

module tb_stage_search;

    // Run with the product timers, or with short ones given here
    parameter int PRODUCT_TIMERS = 1;
    parameter int SHORT_DWELL = 64;
    parameter int SHORT_RETRY = 2000;
    parameter int SHORT_SETTLE = 3;

    localparam int PRODUCT_DWELL = 8192;
    localparam int PRODUCT_RETRY = 327680;

    // 20 ms at 32.768 kHz is 655 cycles, the longest rail recharge after a return
    localparam int RECHARGE_CYCLES = 700;
    localparam int WATCHDOG_CYCLES = 4_000_000;

    // Switch changes that each move makes
    localparam int CHANGES_4_TO_3 = 4;
    localparam int CHANGES_3_TO_2 = 7;
    localparam int CHANGES_2_TO_4 = 7;

    logic       clk = 1'b0;
    logic       por_n;
    logic       rail_good = 1'b0;
    logic [4:2] en_c;
    logic [4:2] en_g;
    logic [4:1] en_s;
    logic [2:0] stages;

    int dwell;
    int retry;
    int settle;
    int held = 0;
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
        stage_search #(.DWELL_CYCLES(SHORT_DWELL), .RETRY_CYCLES(SHORT_RETRY), .SETTLE_CYCLES(SHORT_SETTLE)) dut (
            .clk(clk), .por_n(por_n), .rail_good(rail_good),
            .en_c(en_c), .en_g(en_g), .en_s(en_s), .stages(stages)
        );
    end

    // Safe words, by index: p0 to p11 are 0 to 11, r1 to r4 are 12 to 15
    localparam int WORDS = 16;
    localparam int P0 = 0;
    localparam int P1 = 1;
    localparam int P7 = 7;
    localparam int P11 = 11;
    localparam int NONE = -1;

    // Switches that each safe word turns on, as {C4 C3 C2, G4 G3 G2, S4 S3 S2 S1}
    function automatic logic [9:0] word_at(input int index);
        logic c2, c3, c4, g2, g3, g4, s1, s2, s3, s4;
        {c2, c3, c4, g2, g3, g4, s1, s2, s3, s4} = '0;
        case (index)
            0:       {c2, g3, c4, s2, s4} = '1;
            1:       {c2, g3, s2, s4} = '1;
            2:       {c2, g3, s2} = '1;
            3:       {c2, g3, g4, s2} = '1;
            4:       {c2, g4, s2} = '1;
            5:       {c2, g4, s2, s3} = '1;
            6:       {c2, c3, g4, s2, s3} = '1;
            7:       {c2, c3, g4, s3} = '1;
            8:       {c2, c3, s3} = '1;
            9:       {c2, c3, s3, s4} = '1;
            10:      {c2, c3, c4, s3, s4} = '1;
            11:      {c2, c3, c4, s4} = '1;
            12:      {c2, s2, s4} = '1;
            13:      {c2, s2, s3, s4} = '1;
            14:      {c2, c3, s2, s3, s4} = '1;
            15:      {c2, c3, c4, s2, s3, s4} = '1;
            default: return 'x;
        endcase
        return {c4, c3, c2, g4, g3, g2, s4, s3, s2, s1};
    endfunction

    function automatic int index_of(input logic [9:0] word);
        for (int index = 0; index < WORDS; index++)
            if (word === word_at(index))
                return index;
        return NONE;
    endfunction

    function automatic string name_of(input logic [9:0] word);
        int index;
        string name;
        index = index_of(word);
        if (index == NONE)
            name = $sformatf("%b_%b_%b", word[9:7], word[6:4], word[3:0]);
        else if (index < 12)
            name = $sformatf("p%0d", index);
        else
            name = $sformatf("r%0d", index - 11);
        return name;
    endfunction

    function automatic bit is_safe(input logic [9:0] word);
        return index_of(word) != NONE;
    endfunction

    // Each edge changes one switch and is safe in both directions: the line p11 to p0, p1 to r1,
    // r1 to r4 in turn, and r4 to p10
    function automatic bit is_edge(input logic [9:0] from, input logic [9:0] to);
        int one;
        int other;
        one = index_of(from);
        other = index_of(to);
        if (one == NONE || other == NONE)
            return 1'b0;
        if (one > other) begin
            one = index_of(to);
            other = index_of(from);
        end
        return (other == one + 1 && other <= P11) || (other == one + 1 && one >= 12)
            || (one == P1 && other == 12) || (one == 10 && other == 15);
    endfunction

    function automatic logic [9:0] count_word(input logic [2:0] count);
        case (count)
            3'd2:    return word_at(P0);
            3'd3:    return word_at(P7);
            3'd4:    return word_at(P11);
            default: return 'x;
        endcase
    endfunction

    function automatic int count_of(input logic [9:0] word);
        for (int count = 2; count <= 4; count++)
            if (word === count_word(3'(count)))
                return count;
        return 0;
    endfunction

    // Paths of the moves that are not cut short, as names
    function automatic string expected_path(input int from, input int to);
        case (10 * from + to)
            43:      return "p11 p10 p9 p8 p7";
            34:      return "p7 p8 p9 p10 p11";
            32:      return "p7 p6 p5 p4 p3 p2 p1 p0";
            24:      return "p0 p1 r1 r2 r3 r4 p10 p11";
            default: return "";
        endcase
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL cycle %0d: %s (stages %0d)", cycle, what, stages);
    endtask

    // Check every output bit, the count and the safe set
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
        if (stages < 3'd2 || stages > 3'd4)
            fail($sformatf("stage count out of range %s", where));
        else if (!is_safe({en_c, en_g, en_s}))
            fail($sformatf("enables %b %b %b are no safe word %s", en_c, en_g, en_s, where));
        else
            counts_seen[stages] = 1'b1;
    endtask

    // Moves: every change is one edge, a move takes one step each clock, and a move that is
    // not cut short follows its path. A move cut short must go on to four without a word twice.
    logic [9:0] last_word = 10'b111_000_1000;
    logic [2:0] last_stages = 3'd4;
    bit in_move = 1'b0;
    bit move_cut = 1'b0;
    int move_from;
    int move_to;
    string trail;
    logic [9:0] visited [$];
    bit [15:0] moves_seen = '0;
    bit cut_high = 1'b0;
    bit cut_middle = 1'b0;
    bit cut_low = 1'b0;

    // Reset goes straight to four stages
    always @(negedge por_n) begin
        last_word = word_at(P11);
        last_stages = 3'd4;
        in_move = 1'b0;
        held = settle;
    end

    task automatic end_move(input logic [9:0] word);
        string path;
        if (!move_cut) begin
            path = expected_path(move_from, move_to);
            if (path == "")
                fail($sformatf("move from %0d to %0d is not one the search makes (%s)", move_from, move_to, trail));
            else if (trail != path)
                fail($sformatf("move from %0d to %0d went %s, not %s", move_from, move_to, trail, path));
            else
                moves_seen[4 * (move_from - 1) + move_to - 1] = 1'b1;
        end else if (word !== word_at(P11)) begin
            fail($sformatf("move cut short ended at %s, not four stages (%s)", name_of(word), trail));
        end
        in_move = 1'b0;
    endtask

    task automatic follow_move(input logic [9:0] word);
        if (word === last_word) begin
            if (word !== count_word(stages) && held > settle)
                fail($sformatf("move stalled at %s on the way to %0d", name_of(word), stages));
            return;
        end
        if (!in_move) begin
            in_move = 1'b1;
            move_cut = 1'b0;
            move_from = count_of(last_word);
            move_to = stages;
            trail = name_of(last_word);
            visited = '{last_word};
        end
        if (stages != move_to) begin
            $display("search bench: cycle %0d, move from %0d to %0d cut short at %s", cycle, move_from, move_to, name_of(last_word));
            move_cut = 1'b1;
            move_to = stages;
            visited = '{last_word};
            case (index_of(last_word))
                8, 9, 10:          cut_high = 1'b1;
                2, 3, 4, 5, 6:     cut_middle = 1'b1;
                1:                 cut_low = 1'b1;
                default: ;
            endcase
        end
        if (move_cut)
            foreach (visited[i])
                if (visited[i] === word)
                    fail($sformatf("move cut short issued %s twice (%s)", name_of(word), trail));
        trail = {trail, " ", name_of(word)};
        visited.push_back(word);
        if (word === count_word(stages))
            end_move(word);
    endtask

    // A word held with the count unchanged was checked when it came, so only a stall is looked for

    always @(negedge clk) begin
        logic [9:0] word;
        cycle++;
        word = {en_c, en_g, en_s};
        if (word === last_word) begin
            held++;
        end else begin
            if (checking && held < settle)
                fail($sformatf("%s followed %s after %0d clocks, before its end could settle", name_of(word),
                               name_of(last_word), held));
            held = 1;
        end
        if (checking && word === last_word && stages === last_stages && ^{word, stages} !== 1'bx) begin
            if (in_move)
                follow_move(word);
        end else if (checking) begin
            check_outputs("");
            if (^{word, stages} !== 1'bx) begin
                if (is_safe(word) && word !== last_word && !is_edge(last_word, word))
                    fail($sformatf("change from %s to %s is no edge of the path graph", name_of(last_word),
                                   name_of(word)));
                follow_move(word);
            end
        end
        last_word = word;
        last_stages = stages;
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

    // Clocks from a change of count until the enables reach its word
    function automatic int move_clocks(input int changes);
        return (changes - 1) * settle + 1;
    endfunction

    // The next step is due a dwell after the enables reached the count's word
    task automatic expect_step(input int move, input int count, input string what);
        expect_change(dwell + move - 1, dwell + move + 2, count, what);
    endtask

    task automatic drop_rail_good(input string what);
        rail_good = 1'b0;
        expect_change(1, 3, 4, what);
    endtask

    // Drop rail_good once the enables show a given word, then wait for four stages
    task automatic cut_at(input int index, input string what);
        for (int waited = 0; waited < 2 * dwell && {en_c, en_g, en_s} !== word_at(index); waited++)
            @(negedge clk);
        if ({en_c, en_g, en_s} !== word_at(index)) begin
            fail($sformatf("%s: the enables never showed %s", what, name_of(word_at(index))));
            return;
        end
        rail_good = 1'b0;
        for (int waited = 0; waited < (CHANGES_2_TO_4 + 1) * settle + 3 && {en_c, en_g, en_s} !== word_at(P11);
             waited++)
            @(negedge clk);
        if ({en_c, en_g, en_s} !== word_at(P11))
            fail($sformatf("%s: four stages not reached within %0d cycles", what, (CHANGES_2_TO_4 + 1) * settle + 3));
    endtask

    initial begin
        int low_cycles;
        int raised;

        // Assert reset before the first clock edge
        #1 por_n = 1'b0;
        #1;
        check_outputs("while reset is asserted before the first clock edge");
        if (stages !== 3'd4 || {en_c, en_g, en_s} !== word_at(P11))
            fail("reset does not give four stages");
        checking = 1'b1;
        dwell = g_dut.dut.DWELL_CYCLES;
        retry = g_dut.dut.RETRY_CYCLES;
        settle = g_dut.dut.SETTLE_CYCLES;
        held = settle;
        $display("search bench: dwell %0d cycles, retry %0d cycles, each word of a move held %0d cycles", dwell, retry,
                 settle);
        if (PRODUCT_TIMERS != 0 && (dwell != PRODUCT_DWELL || retry != PRODUCT_RETRY || settle != 1))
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
        expect_step(move_clocks(CHANGES_4_TO_3), 2, "second step down");

        // Return at once, wait out the recharge, settle one above
        $display("search bench: count two fails");
        repeat (CHANGES_3_TO_2 * settle) @(negedge clk);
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

        // Retry after the power rose, then the normal dwell down to the floor of two, which has no retry
        $display("search bench: retry from four after the power rose");
        expect_change(dwell + retry + 2 - (cycle - raised), dwell + retry + 5 - (cycle - raised), 3,
                      "retry one count lower after the power rose");
        expect_step(move_clocks(CHANGES_4_TO_3), 2, "step down to two after a retry");
        expect_hold(CHANGES_3_TO_2 * settle + retry + 2 * dwell, 2, "count two moved with rail_good high");

        // Moves cut short: the step down from three to two turned round in its middle and at p1,
        // then the step down from four to three turned round; each cut counts as a failure of its target
        $display("search bench: moves cut short by rail_good");
        drop_rail_good("return to four from the floor");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after leaving the floor");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "step to three before the first cut");
        cut_at(6, "step down to two cut short in its middle");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after the first cut");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "settle at three once the step to two was cut short");
        expect_hold(4 * dwell, 3, "count three moved after the first cut");

        drop_rail_good("return to four from the settled three");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after leaving three");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "step to three before the second cut");
        // rail_good turns the move two clocks after it falls, which is two words on at one clock a word
        cut_at((settle == 1) ? 3 : 1, "step down to two cut short at its end");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after the second cut");
        rail_good = 1'b1;
        expect_change(dwell, dwell + 3, 3, "settle at three once the step to two was cut short again");
        repeat (CHANGES_4_TO_3 * settle) @(negedge clk);

        drop_rail_good("return to four before the third cut");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge before the third cut");
        rail_good = 1'b1;
        cut_at(10, "step down to three cut short");
        expect_hold(RECHARGE_CYCLES, 4, "stepped during the recharge after the third cut");
        rail_good = 1'b1;
        raised = cycle;
        expect_hold(4 * dwell, 4, "did not settle at four once the step to three was cut short");

        // Reset in the middle of a move
        $display("search bench: reset during a move");
        expect_change(dwell + retry + 2 - (cycle - raised), dwell + retry + 5 - (cycle - raised), 3,
                      "retry one count lower before the reset");
        repeat (2) @(negedge clk);
        #2 por_n = 1'b0;
        #1;
        check_outputs("just after reset was asserted between edges");
        if (stages !== 3'd4 || {en_c, en_g, en_s} !== word_at(P11))
            fail("reset between edges does not return to four at once");
        repeat (3) @(negedge clk);
        por_n = 1'b1;
        expect_change(dwell + 2, dwell + 6, 3, "first step after a second reset");

        // Report
        if (counts_seen[4:2] !== 3'b111 || counts_seen[1])
            fail($sformatf("counts checked are %b, not two to four", counts_seen));
        if (!moves_seen[4 * 3 + 2] || !moves_seen[4 * 2 + 1] || !moves_seen[4 * 1 + 3] || !moves_seen[4 * 2 + 3])
            fail("not every path was checked");
        if (!cut_high || !cut_middle || !cut_low)
            fail($sformatf("not every kind of cut was checked (high %0d, middle %0d, at p1 %0d)", cut_high,
                           cut_middle, cut_low));
        $display("search bench finished after %0d cycles", cycle);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
