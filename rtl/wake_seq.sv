// ==============================================================================
// wake_seq.sv  Wake-up sequencer after power-down release
// ==============================================================================

module wake_seq #(
    parameter int N_RST = 64
) (
    input  logic clk,
    input  logic pd,
    output logic rst,
    output logic valid
);

    localparam int WIDTH = $clog2(N_RST);

    if (N_RST < 2) begin : g_check
        $error("wake_seq: N_RST must be at least 2");
    end

    logic             gated_clk;
    logic             sync_first;
    logic             run;
    logic [WIDTH-1:0] count;
    logic             done;

    // ---------------------------------------------------------------- clock gate
    // The counter clock stops once valid is high. The latch in the kit cell
    // closes while clk is high, so valid rising just after an edge cuts no pulse.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~valid)
    );

    // ---------------------------------------------------------------- reset synchroniser
    // pd clears both stages at once, and run rises on the second rising clk
    // edge after pd falls. A release while clk is high gives the gated clk a
    // rising edge at once, and on silicon sync_first may or may not catch it,
    // so the whole sequence can start one cycle later.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // ---------------------------------------------------------------- reset counter
    // done is sticky, so a count that wraps cannot raise rst again.
    always_ff @(posedge gated_clk or negedge run) begin
        if (!run) begin
            count <= '0;
            done  <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (count == WIDTH'(N_RST - 1))
                done <= 1'b1;
        end
    end

    // ---------------------------------------------------------------- outputs
    // Edges are counted from the first rising clk edge after pd falls (edge 1).
    // run rises on edge 2, rst falls on edge N_RST + 2 and valid rises on edge
    // N_RST + 3, one clock after rst. The code sampled on edge N_RST + 3 is the
    // first one whose loop has run with the integrators released.
    always_ff @(posedge gated_clk or negedge run) begin
        if (!run)
            valid <= 1'b0;
        else
            valid <= done;
    end

    assign rst = ~done;

endmodule
