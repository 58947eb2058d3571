// ------------------------------------------------------------------------------
// wake_seq.sv  wake sequencer of the furrow-slew stage
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic hold,
    output logic ready
);

    // ---- Clear
    // en low, or rst_n low, clears every flop asynchronously, so the stage powers down even when
    // the clock stops together with en.
    logic clr_n;
    assign clr_n = rst_n & en;

    // ---- Synchronizer
    // Only en's rise is synchronized: en (with rst_n) clears the two synchronizer flops, whose D is
    // 1 (the reset-synchronizer pattern). The other flops leave their clear while their D is still 0.
    logic sync1;
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync1   <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            sync1   <= 1'b1;                          // edge 1
            bias_en <= sync1;                         // edge 2
        end
    end

    // ---- Count and outputs
    // Edges counted once bias_en is high: 1 after edge 3, ... 5 after edge 7, where it stops.
    // Three bits reach the last count that ready needs.
    // Every output comes straight from a flop: no glitch reaches the analog pins.
    localparam logic [2:0] LAST = 3'd5;
    logic [2:0] count;

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            count  <= 3'd0;
            amp_en <= 1'b0;
            hold   <= 1'b0;
            ready  <= 1'b0;
        end else begin
            if (bias_en && count != LAST)
                count <= count + 3'd1;
            amp_en <= bias_en;                        // edge 3
            hold   <= bias_en && count < 3'd2;        // edges 3 and 4; low from edge 5
            ready  <= ready || count == LAST;         // edge 8
        end
    end

endmodule
