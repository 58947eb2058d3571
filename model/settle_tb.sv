// ------------------------------------------------------------------------------
// settle_tb.sv  the model on the settle bench's sequence
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module settle_tb;

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    localparam real FULL_SCALE = 0.15;
    localparam real READ2      = 373.7;      // before the next stage's early phase falls
    localparam real READ3      = 498.7;
    localparam real WAVE_FROM  = 180.0;      // from before the second sample's amplify phase
    localparam real WAVE_TO    = 500.0;

    real  vinp, vinn, vcm, outp, outn;
    logic ph1, ph1e, ph2;

    `include "stage_instance.svh"

    // samples at 0, 125, 250 and 375 ns, edge midpoints of the transistor bench's phases
    task automatic period(input real base, input real width);
        #(base + 2.1 - $realtime)   ph1  = 1'b1;  ph1e = 1'b1;
        #(base + 63.4 - $realtime)  ph1e = 1'b0;
        #(base + 64.4 - $realtime)  ph1  = 1'b0;
        #(base + 66.6 - $realtime)  ph2  = 1'b1;
        #(base + 66.8 + width - $realtime) ph2 = 1'b0;
    endtask

    initial begin
        vcm  = VDD / 2.0;
        vinp = VDD / 2.0 - FULL_SCALE;
        vinn = VDD / 2.0 + FULL_SCALE;
        ph1  = 1'b1;
        ph1e = 1'b1;
        ph2  = 1'b0;
        period(0.0, 58.1);
        period(125.0, 58.1);
        period(250.0, 58.1);
        period(375.0, 58.1);
    end

    // input: +FS, -FS, +FS from the middle of each amplify phase
    initial begin
        #95.5  vinp = VDD / 2.0 + FULL_SCALE;  vinn = VDD / 2.0 - FULL_SCALE;
        #125.0 vinp = VDD / 2.0 - FULL_SCALE;  vinn = VDD / 2.0 + FULL_SCALE;
        #125.0 vinp = VDD / 2.0 + FULL_SCALE;  vinn = VDD / 2.0 - FULL_SCALE;
    end

    // --------------------------------------------------------------------------
    // Reads and record
    // --------------------------------------------------------------------------
    integer wave;
    initial begin
        #(READ2) $display("read2 = %.9e", outp - outn);
        #(READ3 - READ2) $display("read3 = %.9e", outp - outn);
    end

    initial begin
        wave = $fopen("model_wave.txt", "w");
        #(WAVE_FROM);
        while ($realtime <= WAVE_TO) begin
            $fdisplay(wave, "%.4f %.9e %0d", $realtime, outp - outn, dut.boosted);
            #0.1;
        end
        $fclose(wave);
        $display("model done");
        $finish;
    end

endmodule
