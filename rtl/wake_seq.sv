// wake_seq: wake sequencer of the furrow-slew stage.
//
// Counting the rising clock edges after en rises (en set up before edge 1):
//   edges 1 and 2  two-flop synchronizer on en's rise
//   edge 2         bias_en rises  (the second synchronizer flop drives it)
//   edge 3         amp_en and hold rise
//   edge 5         hold is released
//   edge 8         ready rises: the first correct output ends with cycle 6
//
// en low, or rst_n low, clears every flop asynchronously, so the stage powers
// down even when the clock stops together with en. Only en's rise is
// synchronized: en (with rst_n) is the asynchronous clear of the two
// synchronizer flops, whose D is 1 (the reset-synchronizer pattern). The other
// flops leave their clear while their D is still 0, so only the synchronizer
// sees en's release near a clock edge.
//
// Every output comes straight from a flop: no glitch reaches the analog pins.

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

    // Asynchronous clear of every flop: power-down needs no clock edge.
    logic clr_n;
    assign clr_n = rst_n & en;

    // Synchronizer: sync1 at edge 1, bias_en (the second flop) at edge 2.
    logic sync1;
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync1   <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            sync1   <= 1'b1;
            bias_en <= sync1;
        end
    end

    // Edges counted once bias_en is high: 1 after edge 3, ... 5 after edge 7,
    // where it stops. Three bits reach the last count that ready needs.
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
