*-------------------------------------------------------------------------------
* wake_seq_cosim.inc  wake sequencer co-simulated in Icarus
*-------------------------------------------------------------------------------
* signoff replaces $ROOT below by the project's root (d_cosim opens the image relative to the
* run's own folder; ngspice's include path plays no part there). Plain ngspice does not know
* $ROOT: a deck run outside signoff needs a copy of this file with the absolute path.
* Uses the deck parameter vdd, which signoff sets per corner.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt wake_seq_cosim clk rst_n en bias_en amp_en hold ready vdd vss

*-------------------------------------------------------------------------------
* Inputs
*-------------------------------------------------------------------------------
* one threshold at vdd/2 against vss; 10 ps bridge delay, small against the 125 ns clock
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss)] [dclk drst_n den] wsq_in
.model wsq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

*-------------------------------------------------------------------------------
* Sequencer
*-------------------------------------------------------------------------------
* Ports in the module's order, inputs then outputs. delay = 100 ps, about a kit flop's
* clock-to-output (d_cosim's default is 1 ns). Image: make rtl (build/rtl/wake_seq.vvp).
aseq [dclk drst_n den] [dbias_en damp_en dhold dready] wsq_vvp
.model wsq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=100p

*-------------------------------------------------------------------------------
* Outputs
*-------------------------------------------------------------------------------
* 0 to vdd with 200 ps edges (about a kit gate's edge at 1.2 V; XSPICE's default is 1 ns).
* An x or z from the logic comes out at vdd/2, where it shows in the stage's figures.
aout [dbias_en damp_en dhold dready] [%vd(abias_en vss) %vd(aamp_en vss) %vd(ahold vss) %vd(aready vss)] wsq_out
.model wsq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p input_load=1f

* Drivers: the kit's 2x buffer (pins X A VDD VSS), the digital source impedance: 0.86 kOhm up and
* 0.49 kOhm down at tt, 1.2 V, 10 uA (buf_1 is twice that).
xbias_en bias_en abias_en vdd vss sg13g2_buf_2
xamp_en  amp_en  aamp_en  vdd vss sg13g2_buf_2
xhold    hold    ahold    vdd vss sg13g2_buf_2
xready   ready   aready   vdd vss sg13g2_buf_2

.ends wake_seq_cosim
