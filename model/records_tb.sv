// ------------------------------------------------------------------------------
// records_tb.sv  the model's long records
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module records_tb;

    // --------------------------------------------------------------------------
    // Phase timing, ns into the period (model/settle_tb.sv)
    // --------------------------------------------------------------------------
    localparam real PERIOD     = 125.0;
    localparam real PH1_RISE   = 2.1;
    localparam real PH1E_FALL  = 63.4;       // the sampling instant
    localparam real PH1_FALL   = 64.4;
    localparam real PH2_RISE   = 66.6;
    localparam real PH2_FALL   = 124.9;
    localparam real READ       = 123.7;      // 0.1 ns before the next stage's early phase falls
    localparam real INPUT_SET  = 40.0;
    localparam real WAVE_STEP  = 0.02;       // the model's own step
    localparam real WAVE_SHIFT = 0.01;       // half a step: between the model's updates
    localparam integer WAVE_ROWS = 2855;     // 66.61 to 123.69 ns

    real  vinp, vinn, vcm, outp, outn;
    logic ph1, ph1e, ph2;

    `include "stage_instance.svh"

    // --------------------------------------------------------------------------
    // Files
    // --------------------------------------------------------------------------
    string  stim_name, out_name, wave_name;
    integer stim, out, wave, count, k, j, flag, got;
    real    vin, sampled, vout;

    function automatic integer open(input string name, input string mode);
        integer fd;
        fd = $fopen(name, mode);
        if (fd == 0) begin
            $display("records_tb: cannot open %s", name);
            $finish;
        end
        return fd;
    endfunction

    // --------------------------------------------------------------------------
    // Phases
    // --------------------------------------------------------------------------
    always @(negedge ph1e) sampled = vinp - vinn;

    task automatic phases(input real base);
        #(base + PH1_RISE - $realtime)   ph1  = 1'b1;  ph1e = 1'b1;
        #(base + PH1E_FALL - $realtime)  ph1e = 1'b0;
        #(base + PH1_FALL - $realtime)   ph1  = 1'b0;
        #(base + PH2_RISE - $realtime)   ph2  = 1'b1;
        #(base + PH2_FALL - $realtime)   ph2  = 1'b0;
    endtask

    // --------------------------------------------------------------------------
    // Record: one input a period, one row a period
    // --------------------------------------------------------------------------
    // stimulus: a line with the count, then per period "vin flag"; flag 1 writes that period's
    // amplify phase to the wave file
    initial begin
        if (!$value$plusargs("stim=%s", stim_name) || !$value$plusargs("out=%s", out_name)
                || !$value$plusargs("wave=%s", wave_name)) begin
            $display("records_tb: +stim=, +out= and +wave= are needed");
            $finish;
        end
        stim = open(stim_name, "r");
        out  = open(out_name, "w");
        wave = open(wave_name, "w");
        got  = $fscanf(stim, "%d", count);
        if (got != 1 || count < 1) begin
            $display("records_tb: %s has no count line", stim_name);
            $finish;
        end
        vcm  = VDD / 2.0;
        vinp = VDD / 2.0;
        vinn = VDD / 2.0;
        ph1  = 1'b1;
        ph1e = 1'b1;
        ph2  = 1'b0;
        for (k = 0; k < count; k = k + 1) begin
            got = $fscanf(stim, "%f %d", vin, flag);
            if (got != 2) begin
                $display("records_tb: %s ends at period %0d of %0d", stim_name, k, count);
                $finish;
            end
            fork
                phases(k * PERIOD);
                begin
                    // The model takes the difference only when ph1e falls, so the input is set to
                    // its value at that instant during phase 1.
                    #(k * PERIOD + INPUT_SET - $realtime);
                    vinp = vcm + vin / 2.0;
                    vinn = vcm - vin / 2.0;
                    if (flag == 1) begin
                        for (j = 0; j < WAVE_ROWS; j = j + 1) begin
                            #(k * PERIOD + PH2_RISE + WAVE_SHIFT + j * WAVE_STEP - $realtime);
                            $fdisplay(wave, "%0d %.4f %.17e", k, $realtime - k * PERIOD - PH2_RISE,
                                      outp - outn);
                        end
                    end
                    #(k * PERIOD + READ - $realtime);
                    vout = outp - outn;
                    $fdisplay(out, "%0d %.17e %.17e", k, sampled, vout);
                end
            join
        end
        $fdisplay(out, "done %0d", count);
        $fclose(stim);
        $fclose(out);
        $fclose(wave);
        $display("records_tb done %0d", count);
        $finish;
    end

endmodule
