// ------------------------------------------------------------------------------
// reset_tb.sv  wake sequencer outputs known after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    // --------------------------------------------------------------------------
    // Timing, ns
    // --------------------------------------------------------------------------
    localparam real T        = 125.0;
    localparam real FIRST    = 5.0;        // first rising edge
    localparam real CLK_FALL = 62.3;
    localparam real SEEN     = 1.0;        // outputs read after an edge
    localparam int  EDGES    = 10;

    // --------------------------------------------------------------------------
    // Signals
    // --------------------------------------------------------------------------
    // two copies from x: reset with en high, with en low
    logic       clk = 1'b0;
    bit         run = 1'b1;                // the clock moves only while set
    logic       rst_n;                     // x until driven
    logic       en_hi;
    logic       en_lo;
    logic [3:0] hi;                        // bias_en amp_en hold ready
    logic [3:0] lo;

    int unknown = 0;

    wake_seq u_hi (.clk, .rst_n, .en(en_hi), .bias_en(hi[3]), .amp_en(hi[2]), .hold(hi[1]), .ready(hi[0]));
    wake_seq u_lo (.clk, .rst_n, .en(en_lo), .bias_en(lo[3]), .amp_en(lo[2]), .hold(lo[1]), .ready(lo[0]));

    initial begin
        #(FIRST);
        forever begin
            if (run) clk = 1'b1;
            #(CLK_FALL) if (run) clk = 1'b0;
            #(T - CLK_FALL);
        end
    end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    function automatic int unknowns(input logic [3:0] v);
        int k = 0;
        for (int i = 0; i < 4; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) k++;
        return k;
    endfunction

    // Every FAIL reason starts with unknown=K, the outputs of this check that
    // were x or z; their sum is the figure.
    task automatic check(input string name, input logic [3:0] v, input bit low, input string when);
        int k;
        k = unknowns(v);
        unknown += k;
        if (k == 0 && (!low || v === 4'b0000))
            $display("PASS %s", name);
        else
            $display("FAIL %s: unknown=%0d bias_en amp_en hold ready = %b %s%s", name, k, v, when,
                     low ? ", all low expected" : "");
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------
    initial begin
        string name;

        // rst_n falls at 1 ns, before the first edge, with the clock running
        #1;
        en_hi = 1'b1;
        en_lo = 1'b0;
        rst_n = 1'b0;
        #1;
        check("reset_known_at_once", hi, 1'b1, "1 ns after rst_n fell, before any clock edge");
        check("reset_known_at_once_en_low", lo, 1'b1, "1 ns after rst_n fell, before any clock edge");

        repeat (4) @(posedge clk);
        #(SEEN);
        check("reset_held_low", hi, 1'b1, "after 4 edges with rst_n low");
        check("reset_held_low_en_low", lo, 1'b1, "after 4 edges with rst_n low");

        #(T / 4 - SEEN) rst_n = 1'b1;
        #(SEEN);
        check("reset_known_after_release", hi, 1'b0, "1 ns after rst_n rose");
        check("reset_known_after_release_en_low", lo, 1'b1, "1 ns after rst_n rose");

        // u_hi wakes; u_lo stays down with en low
        for (int e = 1; e <= EDGES; e++) begin
            @(posedge clk);
            #(SEEN);
            // A ?: of two $sformatf strings reads as an empty string in Icarus 13.
            if (e == EDGES) name = "reset_known_after_wake";
            else            name = $sformatf("reset_known_wake_edge%0d", e);
            check(name, hi, 1'b0, $sformatf("after edge %0d since rst_n rose", e));
            check($sformatf("reset_en_low_edge%0d", e), lo, 1'b1,
                  $sformatf("after edge %0d since rst_n rose, en low", e));
        end

        // en rises on the copy that was reset with en low
        #(T / 4) en_lo = 1'b1;
        for (int e = 1; e <= EDGES; e++) begin
            @(posedge clk);
            #(SEEN);
            check($sformatf("reset_en_rise_edge%0d", e), lo, 1'b0, $sformatf("after edge %0d since en rose", e));
        end

        // rst_n after the wake, the clock stopped high
        run = 1'b0;
        rst_n = 1'b0;
        #0.01;
        check("reset_async_clear", hi, 1'b1, "10 ps after rst_n fell, clock stopped");
        check("reset_async_clear_en_rose", lo, 1'b1, "10 ps after rst_n fell, clock stopped");

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
