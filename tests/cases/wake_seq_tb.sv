// Self-checking Icarus bench of rtl/wake_seq.sv. Prints one "PASS name" or
// "FAIL name: reason" line a check, then "DONE passed=N failed=M".
// Clock 8 MHz (125 ns), as in the stage.

`timescale 1ns / 1ps

module wake_seq_tb;
    localparam real T = 125.0;             // clock period, ns

    logic clk = 1'b0;
    logic clk_run = 1'b0;                  // the clock toggles only while this is 1
    logic rst_n;                           // unknown until the bench drives it
    logic en;
    logic bias_en, amp_en, hold, ready;

    int passed = 0;
    int failed = 0;

    wake_seq dut (.clk, .rst_n, .en, .bias_en, .amp_en, .hold, .ready);

    always begin
        #(T / 2);
        if (clk_run) clk = ~clk;
    end

    task automatic check(input string name, input bit ok, input string why);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, why);
        end
    endtask

    // An x or z bit makes the reduction x. ($isunknown of a concatenation
    // reads 1 for known bits in Icarus 13, so it is not used.)
    function automatic bit known();
        return (^{bias_en, amp_en, hold, ready}) !== 1'bx;
    endfunction

    function automatic bit all_low();
        return {bias_en, amp_en, hold, ready} === 4'b0000;
    endfunction

    // Power down, reset, then start the clock with en low.
    task automatic reset_all();
        en = 1'b0;
        rst_n = 1'b0;
        clk_run = 1'b1;
        repeat (3) @(posedge clk);
        #(T / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // en rises `offset` ns after a rising edge; records the edge (counted from
    // the first edge after en's rise) at which each output changes.
    task automatic schedule(input string name, input real offset);
        int b_at, a_at, h_at, hf_at, r_at;
        bit unknown_seen;
        reset_all();
        #(offset) en = 1'b1;
        b_at = 0; a_at = 0; h_at = 0; hf_at = 0; r_at = 0;
        unknown_seen = 0;
        for (int e = 1; e <= 10; e++) begin
            @(posedge clk);
            #1;
            if (!known()) unknown_seen = 1;
            if (bias_en && b_at == 0) b_at = e;
            if (amp_en && a_at == 0) a_at = e;
            if (hold && h_at == 0) h_at = e;
            if (!hold && h_at != 0 && hf_at == 0) hf_at = e;
            if (ready && r_at == 0) r_at = e;
        end
        check($sformatf("%s_bias_en_edge2", name), b_at == 2, $sformatf("bias_en at edge %0d", b_at));
        check($sformatf("%s_amp_en_edge3", name), a_at == 3, $sformatf("amp_en at edge %0d", a_at));
        check($sformatf("%s_hold_edge3", name), h_at == 3, $sformatf("hold at edge %0d", h_at));
        check($sformatf("%s_hold_low_edge5", name), hf_at == 5, $sformatf("hold low at edge %0d", hf_at));
        check($sformatf("%s_ready_edge8", name), r_at == 8, $sformatf("ready at edge %0d", r_at));
        check($sformatf("%s_known", name), !unknown_seen, "an output was x or z");
        check($sformatf("%s_final", name), {bias_en, amp_en, hold, ready} === 4'b1101,
              $sformatf("outputs %b after edge 10", {bias_en, amp_en, hold, ready}));
    endtask

    // Wake fully, then drop en; `stop` stops the clock at the same moment.
    task automatic fall(input string name, input bit stop, input bit clk_level);
        reset_all();
        #1 en = 1'b1;
        repeat (10) @(posedge clk);
        if (clk_level == 1'b0) @(negedge clk);
        #(T / 8);
        if (stop) clk_run = 1'b0;
        en = 1'b0;
        #0.01;                             // no clock edge in between
        check(name, all_low(), $sformatf("outputs %b 10 ps after en fell", {bias_en, amp_en, hold, ready}));
        #(4 * T);
        check($sformatf("%s_stays_low", name), all_low(),
              $sformatf("outputs %b 4 cycles later", {bias_en, amp_en, hold, ready}));
        clk_run = 1'b1;
    endtask

    initial begin
        // Reset from an unknown start: rst_n falls at 1 ns with en high and
        // the clock running, then is released.
        clk_run = 1'b1;
        #1;
        en = 1'b1;
        rst_n = 1'b0;
        #1;
        check("reset_known_at_once", known() && all_low(),
              $sformatf("outputs %b 1 ns after rst_n fell, before any clock edge",
                        {bias_en, amp_en, hold, ready}));
        repeat (4) @(posedge clk);
        check("reset_held_low", known() && all_low(),
              $sformatf("outputs %b with rst_n low and en high", {bias_en, amp_en, hold, ready}));
        #(T / 4) rst_n = 1'b1;
        #1;
        check("reset_known_after_release", known(),
              $sformatf("outputs %b after rst_n rose", {bias_en, amp_en, hold, ready}));
        repeat (10) @(posedge clk);
        #1;
        check("reset_known_after_wake", known(),
              $sformatf("outputs %b 10 edges after rst_n rose", {bias_en, amp_en, hold, ready}));

        // rst_n low after the wake clears at once, with the clock stopped.
        clk_run = 1'b0;
        rst_n = 1'b0;
        #0.01;
        check("reset_async_clear", known() && all_low(),
              $sformatf("outputs %b 10 ps after rst_n fell", {bias_en, amp_en, hold, ready}));
        clk_run = 1'b1;

        schedule("after_edge", 1.0);       // en 1 ns after an edge
        schedule("before_edge", T - 2.0);  // en 2 ns before an edge

        fall("fall_clock_running", 1'b0, 1'b1);
        fall("fall_clock_stops_high", 1'b1, 1'b1);
        fall("fall_clock_stops_low", 1'b1, 1'b0);

        $display("DONE passed=%0d failed=%0d", passed, failed);
        $finish(0);
    end
endmodule
