// ------------------------------------------------------------------------------
// furrow_slew.sv  real-number model of the furrow-slew stage
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module furrow_slew #(
    // Defaults: the model bench at typ on the extracted core (note "The real-number model and
    // its bench", Table 3).
    // network
    parameter real GAIN         = 2.0,      // (Cs + Cf) / Cf
    parameter real BETA         = 0.43,     // Cf / (Cs + Cf + Cin), nominal
    // amplifier
    parameter real A0           = 2662.0,   // open-loop DC gain, V/V
    parameter real FC_MHZ       = 41.7,     // crossover of the loop gain A0*BETA
    parameter real FC_BOOST_MHZ = 98.6,     // the same, dynamic sources on
    parameter real VOS_MV       = -0.02,    // input-referred offset of the stage
    // slew of the output difference, V/us
    parameter real SR_PLAIN     = 52.6,     // vsw held at vddb
    parameter real SR_BOOST     = 202.0,    // dynamic sources on
    // boost and phase timing
    parameter real E_TH_MV      = 17.8,     // output error at which the detector lets go
    parameter real T_ON_NS      = 3.8,      // amplify edge to half the dynamic current
    parameter real T_DEAD_NS    = 1.8,      // amplify edge to the output's first move
    parameter real T_EQ_NS      = 25.8,     // fall of the output difference under eq
    // wake
    parameter real T_BIAS_NS    = 100.0,    // bias start-up, within one clock (review R7)
    // integration
    parameter real T_STEP_NS    = 0.02
) (
    input  real  vinp,
    input  real  vinn,
    input  real  vcm,
    input  logic ph1,
    input  logic ph1e,
    input  logic ph2,
    input  logic bias_en,
    input  logic amp_en,
    input  logic hold,
    output real  outp,
    output real  outn
);

    // --------------------------------------------------------------------------
    // Derived constants
    // --------------------------------------------------------------------------
    localparam real PI           = 3.141592653589793;
    localparam real T0           = A0 * BETA;                          // loop gain at DC
    localparam real CLOSED       = GAIN / (1.0 + 1.0 / T0);            // static gain
    localparam real TAU_NS       = 1.0e3 / (2.0 * PI * FC_MHZ);        // linear settling
    localparam real TAU_BOOST_NS = 1.0e3 / (2.0 * PI * FC_BOOST_MHZ);
    localparam real E_TH         = E_TH_MV * 1.0e-3;
    localparam real VOS          = VOS_MV * 1.0e-3;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------
    real    vd;              // output difference
    real    sample;          // input difference taken when ph1e falls
    real    target;          // where the amplify phase settles
    real    t_bias;          // time bias_en rose
    real    t_amplify;       // time the amplify phase began
    logic   boosted;

    initial begin
        vd        = 0.0;
        sample    = 0.0;
        target    = 0.0;
        t_bias    = 0.0;
        t_amplify = 0.0;
        boosted   = 1'b0;
    end

    // --------------------------------------------------------------------------
    // Power and phases
    // --------------------------------------------------------------------------
    always @(posedge bias_en) t_bias = $realtime;

    // An x or z on a control pin counts as off.
    function automatic logic powered();
        return bias_en === 1'b1 && amp_en === 1'b1 && ($realtime - t_bias) >= T_BIAS_NS;
    endfunction

    function automatic logic amplifying();
        return powered() && ph2 === 1'b1 && hold === 1'b0;
    endfunction

    function automatic logic equalising();
        return powered() && (ph1 === 1'b1 || hold !== 1'b0);
    endfunction

    // bottom-plate sampling: the charge is taken when ph1e opens the summing-node switch
    always @(negedge ph1e)
        if (powered() && ph1 === 1'b1) sample = vinp - vinn;

    // --------------------------------------------------------------------------
    // Output difference, one step at a time
    // --------------------------------------------------------------------------
    // amplify:  after T_DEAD_NS, dvd/dt = (target - vd)/tau, tau and the slew limit those of the
    //           boost's state;
    //           the boost turns on T_ON_NS after the amplify edge while the error exceeds E_TH,
    //           and off once the error falls below it
    // eq:       vd decays to zero with T_EQ_NS
    // off:      no amplifier: vd is lost
    real  error, step_linear, step_limit;
    logic powered_now  = 1'b0;
    logic in_amplify   = 1'b0;
    initial forever begin
        #(T_STEP_NS);
        powered_now = powered();
        if (!powered()) begin
            vd         = 0.0;
            in_amplify = 1'b0;
            boosted    = 1'b0;
        end else if (amplifying()) begin
            if (!in_amplify) begin
                in_amplify = 1'b1;
                t_amplify  = $realtime;
                target     = CLOSED * (sample + VOS);
            end
            error = target - vd;
            if ($realtime - t_amplify < T_DEAD_NS)
                error = 0.0;
            else if ($realtime - t_amplify >= T_ON_NS && (error > E_TH || error < -E_TH))
                boosted = 1'b1;
            else if (error <= E_TH && error >= -E_TH)
                boosted = 1'b0;
            step_linear = error * (1.0 - $exp(-T_STEP_NS / (boosted ? TAU_BOOST_NS : TAU_NS)));
            step_limit  = (boosted ? SR_BOOST : SR_PLAIN) * 1.0e-3 * T_STEP_NS;
            if (step_linear > step_limit)
                vd = vd + step_limit;
            else if (step_linear < -step_limit)
                vd = vd - step_limit;
            else
                vd = vd + step_linear;
        end else begin
            in_amplify = 1'b0;
            boosted    = 1'b0;
            if (equalising()) vd = vd * $exp(-T_STEP_NS / T_EQ_NS);
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------
    // Powered down, both outputs sit at vss: a wrong output, never a plausible one.
    always @(vd, vcm, powered_now) begin
        outp = powered_now ? vcm + vd / 2.0 : 0.0;
        outn = powered_now ? vcm - vd / 2.0 : 0.0;
    end

endmodule
