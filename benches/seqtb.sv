// ------------------------------------------------------------------------------
// seqtb.sv  wake sequencer and stage model, self-checking
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seqtb;

    // --------------------------------------------------------------------------
    // Timing, ns from a rising clock edge
    // --------------------------------------------------------------------------
    localparam real T         = 125.0;     // 8 MS/s
    localparam real FIRST     = 5.0;       // first edge
    localparam real PH2_RISE  = 0.2;
    localparam real VIN_STEP  = 30.0;      // inputs move mid-phase 2
    localparam real PH2_FALL  = 58.3;
    localparam real PH1_RISE  = 60.5;
    localparam real CLK_FALL  = 62.3;
    localparam real PH1E_FALL = 121.8;
    localparam real PH1_FALL  = 122.8;
    localparam real READ      = 57.4;      // next stage samples
    localparam real SEEN      = 1.0;       // outputs read after an edge
    localparam int  EDGES     = 12;

    // --------------------------------------------------------------------------
    // Levels, V
    // --------------------------------------------------------------------------
    localparam real VCM       = 0.6;
    // The model's static error is 2*vin/(1 + A0*BETA), 0.5 mV at the 0.6 V full
    // scale; its slew and settling end within 15 ns of the 57.2 ns phase. 2 mV
    // is four times that error and 50 times below the 0.1 V that the smallest
    // sample, a one-sample lag or a swapped sign moves the output by.
    localparam real TOL       = 2.0e-3;
    localparam real TOL_CM    = 1.0e-3;
    localparam real APART     = 10.0 * TOL;

    // --------------------------------------------------------------------------
    // Signals
    // --------------------------------------------------------------------------
    logic     clk          = 1'b0;
    logic     ph1          = 1'b0;
    logic     ph1e         = 1'b0;
    logic     ph2          = 1'b0;
    logic     rst_n;
    logic     en;
    logic     bias_en, amp_en, hold, ready;
    bit       run          = 1'b0;         // clock and phases move only while set
    int       edges        = 0;
    int       n_in         = 0;

    real      vcm          = VCM;
    real      vinp         = VCM;
    real      vinn         = VCM;
    real      taken        = 0.0;          // vinp - vinn at the last ph1e fall
    real      taken_before = 0.0;
    wire real outp, outn;

    int       passed       = 0;
    int       failed       = 0;

    wake_seq dut (.clk, .rst_n, .en, .bias_en, .amp_en, .hold, .ready);

    furrow_slew u_stage (.vinp, .vinn, .vcm, .ph1, .ph1e, .ph2,
                         .bias_en, .amp_en, .hold, .outp, .outn);

    // --------------------------------------------------------------------------
    // Stimulus
    // --------------------------------------------------------------------------
    localparam int NV = 12;

    function automatic real vin_of(input int i);
        case (i % NV)
            0:       return  0.25;
            1:       return -0.10;
            2:       return  0.15;
            3:       return -0.30;
            4:       return  0.05;
            5:       return -0.20;
            6:       return  0.30;
            7:       return -0.05;
            8:       return  0.20;
            9:       return -0.15;
            10:      return  0.10;
            default: return -0.25;
        endcase
    endfunction

    // Levels are set on a fixed grid and only while run is set, so a stopped
    // clock keeps its level and a restart stays in phase.
    initial begin
        #(FIRST);
        forever begin
            if (run) begin clk = 1'b1; edges++; end
            #(PH2_RISE)                   if (run) ph2 = 1'b1;
            #(VIN_STEP - PH2_RISE)        if (run) begin
                                              vinp = VCM + vin_of(n_in) / 2.0;
                                              vinn = VCM - vin_of(n_in) / 2.0;
                                              n_in++;
                                          end
            #(PH2_FALL - VIN_STEP)        if (run) ph2 = 1'b0;
            #(PH1_RISE - PH2_FALL)        if (run) begin ph1 = 1'b1; ph1e = 1'b1; end
            #(CLK_FALL - PH1_RISE)        if (run) clk = 1'b0;
            #(PH1E_FALL - CLK_FALL)       if (run) ph1e = 1'b0;
            #(PH1_FALL - PH1E_FALL)       if (run) ph1 = 1'b0;
            #(T - PH1_FALL);
        end
    end

    always @(negedge ph1e)
        if (ph1) begin
            taken_before = taken;
            taken        = vinp - vinn;
        end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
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

    function automatic string outs();
        return $sformatf("bias_en amp_en hold ready = %b", {bias_en, amp_en, hold, ready});
    endfunction

    function automatic bit stage_off();
        return outp == 0.0 && outn == 0.0;
    endfunction

    function automatic bit stage_right(input real want);
        real vd, cm;
        vd = outp - outn;
        cm = (outp + outn) / 2.0;
        return !stage_off() && vd - want <= TOL && want - vd <= TOL
               && cm - VCM <= TOL_CM && VCM - cm <= TOL_CM;
    endfunction

    function automatic string stage_text();
        if (stage_off()) return "powered down (outp = outn = 0 V)";
        return $sformatf("outp - outn = %.5f V, common mode %.5f V", outp - outn, (outp + outn) / 2.0);
    endfunction

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------
    // power down, reset, clock on with en low
    task automatic reset_all();
        en    = 1'b0;
        rst_n = 1'b0;
        run   = 1'b1;
        repeat (3) @(posedge clk);
        #(T / 4) rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // edge 1: the first rising edge after the call
    task automatic observe(input string name);
        int  b_at, a_at, h_at, hf_at, r_at;
        bit  unknown_seen;
        real want, lagged;
        b_at = 0; a_at = 0; h_at = 0; hf_at = 0; r_at = 0;
        unknown_seen = 1'b0;
        for (int e = 1; e <= EDGES; e++) begin
            @(posedge clk);
            #(SEEN);
            if (!known()) unknown_seen = 1'b1;
            if (bias_en && b_at == 0) b_at = e;
            if (amp_en && a_at == 0) a_at = e;
            if (hold && h_at == 0) h_at = e;
            if (!hold && h_at != 0 && hf_at == 0) hf_at = e;
            if (ready && r_at == 0) r_at = e;
            #(READ - SEEN);
            want = 2.0 * taken;
            lagged = 2.0 * taken_before;
            if (e <= 4)
                check($sformatf("%s_stage_wrong_edge%0d", name, e), !stage_right(want),
                      $sformatf("%s at the end of phase 2, 2*(vinp - vinn) = %.5f V before hold's release",
                                stage_text(), want));
            if (e >= 8)
                check($sformatf("%s_stage_right_edge%0d", name, e), stage_right(want),
                      $sformatf("%s at the end of phase 2, expected %.5f V (the sample before it: %.5f V)",
                                stage_text(), want, lagged));
        end
        check($sformatf("%s_bias_en_edge2", name), b_at == 2, $sformatf("bias_en at edge %0d", b_at));
        check($sformatf("%s_amp_en_edge3", name), a_at == 3, $sformatf("amp_en at edge %0d", a_at));
        check($sformatf("%s_hold_edge3", name), h_at == 3, $sformatf("hold at edge %0d", h_at));
        check($sformatf("%s_hold_low_edge5", name), hf_at == 5, $sformatf("hold low at edge %0d", hf_at));
        check($sformatf("%s_ready_edge8", name), r_at == 8, $sformatf("ready at edge %0d", r_at));
        check($sformatf("%s_known", name), !unknown_seen, "an output was x or z");
        check($sformatf("%s_final", name), {bias_en, amp_en, hold, ready} === 4'b1101,
              $sformatf("%s after edge %0d", outs(), EDGES));
    endtask

    // en up offset ns after an edge
    task automatic wake(input string name, input real offset);
        reset_all();
        #(offset) en = 1'b1;
        observe(name);
    endtask

    // full wake, then en low; stop: the clock stops with it
    task automatic fall(input string name, input bit stop, input bit clk_level);
        int at;
        reset_all();
        #1 en = 1'b1;
        repeat (10) @(posedge clk);
        if (clk_level == 1'b0) @(negedge clk);
        #(T / 8);
        check($sformatf("%s_stage_on_before", name), !stage_off() && {bias_en, amp_en, hold, ready} === 4'b1101,
              $sformatf("%s, %s before en fell", stage_text(), outs()));
        at = edges;
        if (stop) run = 1'b0;
        en = 1'b0;
        #0.01;
        check(name, all_low() && edges == at,
              $sformatf("%s 10 ps after en fell, %0d clock edges since", outs(), edges - at));
        #(SEEN);
        check($sformatf("%s_stage_off", name), stage_off() && edges == at,
              $sformatf("%s 1 ns after en fell, %0d clock edges since", stage_text(), edges - at));
        #(4 * T);
        check($sformatf("%s_stays_low", name), all_low(), $sformatf("%s 4 cycles later", outs()));
        check($sformatf("%s_stage_stays_off", name), stage_off(), $sformatf("%s 4 cycles later", stage_text()));
        run = 1'b1;
    endtask

    // rst_n low for 20 ns after edge 4 of a wake, released with en high
    task automatic reset_pulse(input string name);
        int at;
        reset_all();
        #1 en = 1'b1;
        repeat (4) @(posedge clk);
        #20;
        check($sformatf("%s_mid_wake", name), {bias_en, amp_en, hold, ready} === 4'b1110 && !stage_off(),
              $sformatf("%s, %s before rst_n fell", outs(), stage_text()));
        at = edges;
        rst_n = 1'b0;
        #0.01;
        check($sformatf("%s_clear_at_once", name), all_low() && edges == at,
              $sformatf("%s 10 ps after rst_n fell, %0d clock edges since", outs(), edges - at));
        #(SEEN);
        check($sformatf("%s_stage_off", name), stage_off(),
              $sformatf("%s 1 ns after rst_n fell", stage_text()));
        #(20.0 - SEEN - 0.01) rst_n = 1'b1;
        observe($sformatf("%s_rewake", name));
    endtask

    // samples apart: lagged or negated, more than APART off
    task automatic stimulus_check();
        real least, closest, v, u;
        least = 1.0e9;
        closest = 1.0e9;
        for (int i = 0; i < NV; i++) begin
            v = 2.0 * vin_of(i);
            u = 2.0 * vin_of(i + NV - 1);
            if ((v < 0.0 ? -v : v) < least) least = v < 0.0 ? -v : v;
            if ((v - u < 0.0 ? u - v : v - u) < closest) closest = v - u < 0.0 ? u - v : v - u;
        end
        check("stimulus_tells_lag_and_sign", least > APART && closest > APART,
              $sformatf("smallest output %.3f V, smallest step between samples %.3f V", least, closest));
    endtask

    // --------------------------------------------------------------------------
    // Run
    // --------------------------------------------------------------------------
    initial begin
        stimulus_check();

        wake("en_after_1ns", 1.0);
        wake("en_before_1ns", T - 1.0);
        wake("en_before_2ns", T - 2.0);

        fall("fall_clock_running", 1'b0, 1'b1);
        fall("fall_clock_stops_high", 1'b1, 1'b1);
        fall("fall_clock_stops_low", 1'b1, 1'b0);

        reset_pulse("rst_pulse");

        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
