* phase order and blanking delay of phasegen
* ----------------------------------------------------------------------
* phasegen.sp  phase order and blanking delay of phasegen
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
vdda  vdda  0  {vdd}
xdut  clk run en phi1e_b phi1 phi1_b phi1c phi2 phi2_b pre pre_b vdda 0  phasegen

* loads
* Gates of the drivers and switches in the channel plus its wire estimates,
* rounded up
cphi1e  phi1e_b  0  60f
cphi1   phi1     0  100f
cphi1b  phi1_b   0  20f
cphi1c  phi1c    0  60f
cphi2   phi2     0  80f
cphi2b  phi2_b   0  20f
cpre    pre      0  20f
cpreb   pre_b    0  20f

* solver options
* 1 Tohm from every node to ground, as in the channel harness. The truncation
* tolerance is 1, as XSPICE devices set it in the channel benches; at 7 the run
* stopped with a time step too small at the start of the first track at tt.
.option rshunt=1e12 trtol=1

* ======================================================================
* Stimulus
* ======================================================================
* Inputs, 2 ns edges through 200 ohm
* They swing to 90% of vdda, as the level shifters' outputs on their own rail.
* en rises at 0.2 us with run low, so the phases start in the precharge. The
* clock runs six periods from 1 us. run rises 5 ns after the clock edge at
* 2 us, as the sequencer raises it, and falls at 4.2 us inside a high phase.
* en falls at 7.5 us.
.param vin = {0.9*vdd}
vclk  clk_source  0  pulse(0 {vin} 1u 2n 2n 498n 1u 6)
vrun  run_source  0  pwl(0 0 2.005u 0 2.007u {vin} 4.2u {vin} 4.202u 0)
ven   en_source   0  pwl(0 0 0.2u 0 0.202u {vin} 7.5u {vin} 7.502u 0)
rclk  clk_source  clk  200
rrun  run_source  run  200
ren   en_source   en   200

.save v(vdda) v(clk) v(phi1e_b) v(phi1) v(phi1c) v(phi2) v(pre)
.tran 1n 10u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

* Outputs swing to the local rail, so high means above 70% of vdda.
let half = mean(v(vdda))/2
let low = 0.2*half
let high = 1.4*half
let failed = 0

* order in a running period, clk rising at 3 us
let t_clk_rise = -1
let t_clk_fall = -1
let t_phi1e_rise = -1
let t_phi1e_fall = -1
let t_phi1_rise = -1
let t_phi1_fall = -1
let t_phi1c_rise = -1
let t_phi1c_fall = -1
let t_phi2_rise = -1
let t_phi2_fall = -1
meas tran t_clk_rise   when v(clk)=$&half     rise=1 td=2.9u
meas tran t_clk_fall   when v(clk)=$&half     fall=1 td=2.9u
meas tran t_phi1e_rise when v(phi1e_b)=$&half fall=1 td=2.9u
meas tran t_phi1e_fall when v(phi1e_b)=$&half rise=1 td=2.9u
meas tran t_phi1_rise  when v(phi1)=$&half    rise=1 td=2.9u
meas tran t_phi1_fall  when v(phi1)=$&half    fall=1 td=2.9u
meas tran t_phi1c_fall when v(phi1c)=$&half   fall=1 td=2.9u
meas tran t_phi1c_rise when v(phi1c)=$&half   rise=1 td=2.9u
meas tran t_phi2_fall  when v(phi2)=$&half    fall=1 td=2.9u
meas tran t_phi2_rise  when v(phi2)=$&half    rise=1 td=2.9u
let order = vector(10)
let order[0] = t_clk_rise
let order[1] = t_clk_fall
let order[2] = t_phi1e_rise
let order[3] = t_phi1e_fall
let order[4] = t_phi1_rise
let order[5] = t_phi1_fall
let order[6] = t_phi1c_rise
let order[7] = t_phi1c_fall
let order[8] = t_phi2_rise
let order[9] = t_phi2_fall
if vecmin(order) lt 0
  let failed = 1
end

* first track after run rises, clk rising at 2 us
let t_first_phi2_fall = -1
let t_first_phi1_rise = -1
let t_first_phi1e_fall = -1
let t_first_phi1_fall = -1
meas tran t_first_phi2_fall  when v(phi2)=$&half    fall=1 td=1.9u
meas tran t_first_phi1_rise  when v(phi1)=$&half    rise=1 td=1.9u
meas tran t_first_phi1e_fall when v(phi1e_b)=$&half rise=1 td=1.9u
meas tran t_first_phi1_fall  when v(phi1)=$&half    fall=1 td=1.9u
if t_first_phi2_fall lt 0 or t_first_phi1_rise lt 0 or t_first_phi1e_fall lt 0 or t_first_phi1_fall lt 0
  let failed = 1
end

* precharge, run low and power-down levels
* Precharge from 1 us, with the clock running, through the first track to
* just before the first hold edge at 2.5 us. run low again from 4.3 us,
* clock running and then stopped. Power-down from 9 us.
let pre_phi1e_b = -100
let pre_phi1 = -100
let pre_phi1c = -100
let pre_phi2 = -100
let pre_pre = -100
let idle_phi1e_b = -100
let idle_phi1 = -100
let idle_phi1c = -100
let idle_phi2 = -100
let idle_pre = -100
let active_pre = -100
let off_phi1e_b = -100
let off_phi1 = -100
let off_phi1c = -100
let off_phi2 = -100
let off_pre = -100
meas tran pre_phi1e_b  max v(phi1e_b) from=1u    to=2.49u
meas tran pre_phi1     max v(phi1)    from=1u    to=2u
meas tran pre_phi1c    min v(phi1c)   from=1u    to=2u
meas tran pre_phi2     min v(phi2)    from=1u    to=2u
meas tran pre_pre      min v(pre)     from=1u    to=2u
meas tran idle_phi1e_b max v(phi1e_b) from=4.3u  to=7.4u
meas tran idle_phi1    max v(phi1)    from=4.3u  to=7.4u
meas tran idle_phi1c   min v(phi1c)   from=4.3u  to=7.4u
meas tran idle_phi2    min v(phi2)    from=4.3u  to=7.4u
meas tran idle_pre     min v(pre)     from=4.3u  to=7.4u
meas tran active_pre   max v(pre)     from=2.1u  to=4.1u
meas tran off_phi1e_b  min v(phi1e_b) from=9u    to=10u
meas tran off_phi1     max v(phi1)    from=9u    to=10u
meas tran off_phi1c    min v(phi1c)   from=9u    to=10u
meas tran off_phi2     min v(phi2)    from=9u    to=10u
meas tran off_pre      max v(pre)     from=9u    to=10u
let levels = vector(16)
let levels[0] = pre_phi1e_b
let levels[1] = pre_phi1
let levels[2] = pre_phi1c
let levels[3] = pre_phi2
let levels[4] = pre_pre
let levels[5] = idle_phi1e_b
let levels[6] = idle_phi1
let levels[7] = idle_phi1c
let levels[8] = idle_phi2
let levels[9] = idle_pre
let levels[10] = active_pre
let levels[11] = off_phi1e_b
let levels[12] = off_phi1
let levels[13] = off_phi1c
let levels[14] = off_phi2
let levels[15] = off_pre
if vecmin(levels) lt -50
  let failed = 1
end

if failed
  echo "Error: a phase measurement failed"
  quit 1
end

* ======================================================================
* Figures
* ======================================================================
* The lag and the phi2 to phi1 order are read in a running period and in
* the first track after run rises.
let tb_ns = (t_phi1e_rise - t_clk_rise)/1n
let phi1e_fall_ns = (t_phi1e_fall - t_clk_fall)/1n
let bbm_hold_ns = (t_phi1c_rise - t_phi1_fall)/1n
let bbm_track_ns = (t_phi1_rise - t_phi1c_fall)/1n
let phi2_rise_ns = (t_phi2_rise - t_clk_fall)/1n
let phi2_gap_ns = (t_phi1e_rise - t_phi2_fall)/1n
print tb_ns phi1e_fall_ns bbm_hold_ns bbm_track_ns phi2_rise_ns phi2_gap_ns
let phi1_lag_ns = (t_phi1_fall - t_phi1e_fall)/1n
let phi1_after_phi2_ns = (t_phi1_rise - t_phi2_fall)/1n
print phi1_lag_ns phi1_after_phi2_ns
let phi1_lag_ns = (t_first_phi1_fall - t_first_phi1e_fall)/1n
let phi1_after_phi2_ns = (t_first_phi1_rise - t_first_phi2_fall)/1n
print phi1_lag_ns phi1_after_phi2_ns
let precharge_ok = pre_phi1e_b lt low and pre_phi1 lt low and pre_phi1c gt high and pre_phi2 gt high and pre_pre gt high
let run_low_ok = idle_phi1e_b lt low and idle_phi1 lt low and idle_phi1c gt high and idle_phi2 gt high and idle_pre gt high and active_pre lt low
let off_ok = off_phi1e_b gt high and off_phi1 lt low and off_phi1c gt high and off_phi2 gt high and off_pre lt low
print precharge_ok run_low_ok off_ok
.endc
.end
