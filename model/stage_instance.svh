// ------------------------------------------------------------------------------
// stage_instance.svh  the model in a testbench, its parameters settable
// ------------------------------------------------------------------------------
// The testbench declares vinp, vinn, vcm, ph1, ph1e, ph2, outp and outn; its scripts set each
// parameter with -P, and the defaults are the model's.

    // --------------------------------------------------------------------------
    // Model parameters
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
    // Stage, powered and running
    // --------------------------------------------------------------------------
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
