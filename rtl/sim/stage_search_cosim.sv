// Stage search for co-simulation

`timescale 1ns / 1ps

module stage_search_cosim #(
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
    output logic [2:0] stages,
    output logic       settled
);

    // ngspice sends no event for an input that starts low, so a reset asserted from time zero
    // would wait for the first clock edge. Hold the reset unknown for the first picosecond to
    // give the asynchronous reset its edge.
    logic started = 1'b0;

    initial #0.001 started = 1'b1;

    stage_search #(
        .DWELL_CYCLES(DWELL_CYCLES),
        .RETRY_CYCLES(RETRY_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) search (
        .clk(clk),
        .por_n(started ? por_n : 1'bx),
        .rail_good(rail_good),
        .en_c(en_c),
        .en_g(en_g),
        .en_s(en_s),
        .stages(stages)
    );

    // Bring out the settled flag, so that a transistor run can stop once the search has settled
    assign settled = search.settled;

endmodule
