// ------------------------------------------------------------------------------
// settle_tb.sv  the model on the settle bench's sequence
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module settle_tb;

    // --------------------------------------------------------------------------
    // Model parameters: scripts/model_bench.py sets each with -P; defaults as the model's
    // --------------------------------------------------------------------------
    parameter real A0           = 2662.0;
    parameter real BETA         = 0.43;
    parameter real FC_MHZ       = 41.7;
    parameter real FC_BOOST_MHZ = 98.6;
    parameter real VOS_MV       = -0.02;
    parameter real SR_PLAIN     = 52.6;
    parameter real SR_BOOST     = 202.0;
    parameter real E_TH_MV      = 17.8;
    parameter real T_ON_NS      = 3.8;
    parameter real T_DEAD_NS    = 1.8;
    parameter real T_EQ_NS      = 25.8;
    parameter real VDD          = 1.2;

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    localparam real FULL_SCALE = 0.15;
    localparam real READ2      = 373.7;      // before the next stage's early phase falls
    localparam real READ3      = 498.7;
    localparam real WAVE_FROM  = 430.0;
    localparam real WAVE_TO    = 500.0;

    real  vinp, vinn, vcm, outp, outn;
    logic ph1, ph1e, ph2;

    furrow_slew #(
        .A0           (A0),
        .BETA         (BETA),
        .FC_MHZ       (FC_MHZ),
        .FC_BOOST_MHZ (FC_BOOST_MHZ),
        .VOS_MV       (VOS_MV),
        .SR_PLAIN     (SR_PLAIN),
        .SR_BOOST     (SR_BOOST),
        .E_TH_MV      (E_TH_MV),
        .T_ON_NS      (T_ON_NS),
        .T_DEAD_NS    (T_DEAD_NS),
        .T_EQ_NS      (T_EQ_NS),
        .T_BIAS_NS    (0.0)
    ) dut (
        .vinp   (vinp),
        .vinn   (vinn),
        .vcm    (vcm),
        .ph1    (ph1),
        .ph1e   (ph1e),
        .ph2    (ph2),
        .bias_en(1'b1),
        .amp_en (1'b1),
        .hold   (1'b0),
        .outp   (outp),
        .outn   (outn)
    );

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
