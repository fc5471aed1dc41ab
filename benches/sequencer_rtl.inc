* ----------------------------------------------------------------------
* sequencer_rtl.inc  sequencer RTL through d_cosim, kit buffers out
* ----------------------------------------------------------------------
.subckt sequencer_rtl clk rst_n en bias_ok bias_en run ready clk_gated vcore vss

* RTL in Icarus
aadc  [clk rst_n en bias_ok] [clk_d rst_n_d en_d bias_ok_d] core_in
aseq  [clk_d rst_n_d en_d bias_ok_d] [bias_en_d run_d ready_d clk_gated_d] sequencer_model
adac  [bias_en_d run_d ready_d clk_gated_d] [bias_en_b run_b ready_b clk_gated_b] core_out
.model core_in  adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=100p fall_delay=100p)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100p
.model core_out dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=100p t_fall=100p)

* kit output drivers
xbias   bias_en    bias_en_b    vcore  vss  sg13g2_buf_2
xrun    run        run_b        vcore  vss  sg13g2_buf_2
xready  ready      ready_b      vcore  vss  sg13g2_buf_2
xclk    clk_gated  clk_gated_b  vcore  vss  sg13g2_buf_2

.ends sequencer_rtl
