// ==============================================================================
// wake_seq_top.sv  Sequencer with the pin clock gate for testbenches
// ==============================================================================

`timescale 1ns / 1ps

module wake_seq_top (
    input  logic clk_raw,
    input  logic pd,
    output logic clk,
    output logic rst,
    output logic valid
);

    // Clock gate at the pin, as at the macro top level
    assign clk = clk_raw & ~pd;

    wake_seq dut (
        .clk   (clk),
        .pd    (pd),
        .rst   (rst),
        .valid (valid)
    );

endmodule
