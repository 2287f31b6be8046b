// Stage search in the averaged model's testbench

`timescale 1ns / 1ps

module search_top;

    // 32.768 kHz, with the half period rounded to the picosecond
    localparam realtime HALF_PERIOD = 15258.789ns;

    logic       clk = 1'b1;
    logic       por_n;
    logic       rail_good;
    logic [4:2] en_c;
    logic [4:2] en_g;
    logic [4:1] en_s;
    logic [2:0] stages;

    // The clock runs here, not from cocotb, because a clock from Python costs about ten times the wall time.
    always #HALF_PERIOD clk = ~clk;

    stage_search search (
        .clk(clk), .por_n(por_n), .rail_good(rail_good),
        .en_c(en_c), .en_g(en_g), .en_s(en_s), .stages(stages)
    );

endmodule
