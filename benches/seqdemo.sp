* ----------------------------------------------------------------------
* seqdemo.sp  sequencer RTL in ngspice through d_cosim
* ----------------------------------------------------------------------

* Supply
vcore vcore 0 {vcore}

* Core-domain inputs, 2 ns edges through 100 ohm
vclk  clk_source  0 pulse(0 {vcore} 250n 2n 2n 498n 1u)
vrst  rst_source  0 pwl(0 0 200n 0 202n {vcore})
ven   en_source   0 pwl(0 0 1u 0 1.002u {vcore} 7u {vcore} 7.002u 0)
rclk  clk_source  clk   100
rrst  rst_source  rst_n 100
ren   en_source   en    100

* bias_ok stand-in, the bias settling 0.8 us after en
vok   ok_source   0 pwl(0 0 1.8u 0 1.802u {vcore} 7.05u {vcore} 7.052u 0)
rok   ok_source   bias_ok 100

* Sequencer RTL
aadc  [clk rst_n en bias_ok] [clk_d rst_n_d en_d bias_ok_d] core_in
aseq  [clk_d rst_n_d en_d bias_ok_d] [bias_en_d run_d ready_d clk_gated_d] sequencer_rtl
adac  [bias_en_d run_d ready_d clk_gated_d] [bias_en_b run_b ready_b clk_gated_b] core_out
.model core_in  adc_bridge(in_low={vcore/2} in_high={vcore/2} rise_delay=100p fall_delay=100p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=100p
.model core_out dac_bridge(out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=100p t_fall=100p)

* Output drivers and loads
xbias  bias_en   bias_en_b   vcore 0 sg13g2_buf_2
xrun   run       run_b       vcore 0 sg13g2_buf_2
xready ready     ready_b     vcore 0 sg13g2_buf_2
xclk   clk_gated clk_gated_b vcore 0 sg13g2_buf_2
cbias  bias_en   0 20f
crun   run       0 20f
cready ready     0 20f
cclk   clk_gated 0 20f

.control
set num_threads=1
tran 1n 10u

* Thresholds
let half = mean(v(vcore))/2
let failed = 0

* Wake, times from en rising
let t_en = -1
let t_run = -1
let t_ready = -1
let t_bias = -1
let t_gated = -1
meas tran t_en    when v(en)=$&half rise=1
meas tran t_run   when v(run)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_bias  when v(bias_en)=$&half rise=1
meas tran t_gated when v(clk_gated)=$&half rise=1
if t_en lt 0 or t_run lt 0 or t_ready lt 0 or t_bias lt 0 or t_gated lt 0
  let failed = 1
end

* Power-down
let t_off = -1
let t_run_off = -1
let t_ready_off = -1
let gated_off = -1
meas tran t_off       when v(en)=$&half fall=1
meas tran t_run_off   when v(run)=$&half fall=1
meas tran t_ready_off when v(ready)=$&half fall=1
meas tran gated_off   max v(clk_gated) from=7.6u to=10u
if t_off lt 0 or t_run_off lt 0 or t_ready_off lt 0 or gated_off lt 0
  let failed = 1
end

if failed
  echo "Error: a measurement failed"
  quit 1
end

let run_us = (t_run - t_en)/1u
let ready_us = (t_ready - t_en)/1u
let bias_en_ns = (t_bias - t_en)/1n
let gated_us = (t_gated - t_en)/1u
let run_off_ns = (t_run_off - t_off)/1n
let ready_off_ns = (t_ready_off - t_off)/1n
let gated_off_mv = gated_off/1m
print run_us ready_us bias_en_ns gated_us run_off_ns ready_off_ns gated_off_mv
.endc

.end
