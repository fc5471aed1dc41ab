* transistor channel over the model's input sweep
* ----------------------------------------------------------------------
* sweep.sp  held output of the whole channel, one level a period
* ----------------------------------------------------------------------
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/benches/harness.inc
.include @root@/benches/clock.inc

* ======================================================================
* Sequencer
* ======================================================================
* The RTL of benches/sequencer_rtl.inc, with its compiled model copied beside
* this deck, which a command bench has to do itself.
.subckt sequencer_rtl clk rst_n en bias_ok bias_en run ready clk_gated vcore vss
aadc  [clk rst_n en bias_ok] [clk_d rst_n_d en_d bias_ok_d] core_in
aseq  [clk_d rst_n_d en_d bias_ok_d] [bias_en_d run_d ready_d clk_gated_d] sequencer_model
adac  [bias_en_d run_d ready_d clk_gated_d] [bias_en_b run_b ready_b clk_gated_b] core_out
.model core_in  adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=100p fall_delay=100p)
.model sequencer_model d_cosim simulation="ivlng" sim_args=["@sequencer@"] delay=100p
.model core_out dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=100p t_fall=100p)
xbias   bias_en    bias_en_b    vcore  vss  sg13g2_buf_2
xrun    run        run_b        vcore  vss  sg13g2_buf_2
xready  ready      ready_b      vcore  vss  sg13g2_buf_2
xclk    clk_gated  clk_gated_b  vcore  vss  sg13g2_buf_2
.ends sequencer_rtl

* ======================================================================
* Stimulus
* ======================================================================
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* DC levels through 0.5 ohm, one held over each track. sw steps in the hold,
* 20 ns after each read.
vks     ks_src  0  0
vsw     sw_src  0  pwl(@sw_pwl@)
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ks) v(sw) v(outp) v(outn) v(run) v(vcore)
.tran 5n @stop@ uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let held = v(outp) - v(outn)
let input = v(ks) - v(sw)

let half = vecmax(v(vcore))/2
let flag = -1
meas tran flag find v(run) at=@first_hold@
if flag = -1 or flag lt half
  echo "Error: run was not high at the first hold edge"
  let failed = 1
end

* input at each hold edge, held output 400 ns later
@measures@

if failed
  echo "Error: a held output was not read"
  quit 1
end
.endc
.end
