// ==============================================================================
// reset_tb.sv  Unknown-output test of the sequencer from pd
// ==============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 15.625;
    localparam int  N_RST  = 64;

    logic clk_raw = 1'b0;
    logic pd      = 1'bx;
    logic clk;
    logic rst;
    logic valid;
    logic armed   = 1'b0;
    int   checks  = 0;
    int   failures = 0;

    wake_seq_top top (
        .clk_raw (clk_raw),
        .pd      (pd),
        .clk     (clk),
        .rst     (rst),
        .valid   (valid)
    );

    always #(PERIOD / 2) clk_raw = ~clk_raw;

    // ---------------------------------------------------------------- checks
    task automatic expect_known(input string where);
        checks++;
        if ((^{rst, valid}) === 1'bx) begin
            failures++;
            $display("reset_tb: %s at %0t ns: rst=%b valid=%b", where, $time, rst, valid);
        end
    endtask

    task automatic expect_levels(input logic rst_level, input logic valid_level,
                                 input string where);
        checks++;
        if (rst !== rst_level || valid !== valid_level) begin
            failures++;
            $display("reset_tb: %s at %0t ns: rst=%b valid=%b, expected %b %b",
                     where, $time, rst, valid, rst_level, valid_level);
        end
    endtask

    always @(rst or valid) if (armed) expect_known("output change");
    always @(posedge clk_raw or negedge clk_raw) if (armed) expect_known("clock edge");

    // ---------------------------------------------------------------- stimulus
    // pd starts unknown with the clock running, as at supply ramp-up. Checks
    // arm 100 ps after pd is first asserted and stay armed to the end.
    initial begin
        repeat (5) @(posedge clk_raw);
        #3 pd = 1'b1;
        #0.1 armed = 1'b1;
        expect_levels(1'b1, 1'b0, "pd asserted");

        repeat (4) @(posedge clk_raw);
        #5 pd = 1'b0;
        repeat (N_RST + 6) @(posedge clk_raw);
        #5 expect_levels(1'b0, 1'b1, "after the count");

        pd = 1'b1;
        #0.1 expect_levels(1'b1, 1'b0, "pd asserted after valid");
        #20 pd = 1'b0;
        repeat (20) @(posedge clk_raw);
        #5 pd = 1'b1;
        #0.1 expect_levels(1'b1, 1'b0, "pd asserted mid-count");
        #0.4 pd = 1'b0;
        repeat (N_RST + 6) @(posedge clk_raw);
        #5 expect_levels(1'b0, 1'b1, "after the second count");

        $display("reset_tb: %0d checks", checks);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
