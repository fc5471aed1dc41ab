* ----------------------------------------------------------------------
* phasegen.sp  phase order and blanking delay of phasegen
* ----------------------------------------------------------------------

* Supply
vdda  vdda  0  {vdd}

* Inputs on vdda, 2 ns edges through 200 ohm
* Four clock periods from 0.5 us, then the clock rests low. run falls at
* 2.7 us, inside a high phase, and en stays high.
vclk  clk_source  0  pulse(0 {vdd} 0.5u 2n 2n 498n 1u 4)
vrun  run_source  0  pwl(0 {vdd} 2.7u {vdd} 2.702u 0)
ven   en_source   0  dc {vdd}
rclk  clk_source  clk  200
rrun  run_source  run  200
ren   en_source   en   200

xdut  clk run en phi1e_b phi1 phi1_b phi1c phi2 phi2_b pre pre_b vdda 0  phasegen

* Loads
cphi1e  phi1e_b  0  0.3p
cphi1   phi1     0  0.3p
cphi1b  phi1_b   0  0.3p
cphi1c  phi1c    0  0.3p
cphi2   phi2     0  0.3p
cphi2b  phi2_b   0  0.3p
cpre    pre      0  0.3p
cpreb   pre_b    0  0.3p

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdda clk phi1e_b phi1 phi1c phi2 pre vdda#branch
tran 0.1n 5u

let half = mean(v(vdda))/2
let low = 0.2*half
let high = 1.8*half

* ======================================================================
* Order in the second period, clk rising at 1.5 us
* ======================================================================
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
meas tran t_clk_rise   when v(clk)=$&half     rise=1 td=1.4u
meas tran t_clk_fall   when v(clk)=$&half     fall=1 td=1.4u
meas tran t_phi1e_rise when v(phi1e_b)=$&half fall=1 td=1.4u
meas tran t_phi1e_fall when v(phi1e_b)=$&half rise=1 td=1.4u
meas tran t_phi1_rise  when v(phi1)=$&half    rise=1 td=1.4u
meas tran t_phi1_fall  when v(phi1)=$&half    fall=1 td=1.4u
meas tran t_phi1c_fall when v(phi1c)=$&half   fall=1 td=1.4u
meas tran t_phi1c_rise when v(phi1c)=$&half   rise=1 td=1.4u
meas tran t_phi2_fall  when v(phi2)=$&half    fall=1 td=1.4u
meas tran t_phi2_rise  when v(phi2)=$&half    rise=1 td=1.4u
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
let failed = vecmin(order) lt 0

* ======================================================================
* run low from 2.7 us, clock running, then clock stopped
* ======================================================================
let phi1_idle = -1
let phi1e_b_idle = -1
let phi1c_idle = -1
let phi2_idle = -1
let pre_idle = -1
let pre_active = -1
let static = 1
let supply = 1
meas tran phi1_idle    max v(phi1)    from=2.8u to=4.5u
meas tran phi1e_b_idle min v(phi1e_b) from=2.8u to=4.5u
meas tran phi1c_idle   min v(phi1c)   from=2.8u to=4.5u
meas tran phi2_idle    min v(phi2)    from=2.8u to=4.5u
meas tran pre_idle     min v(pre)     from=2.8u to=4.5u
meas tran pre_active   max v(pre)     from=0.5u to=2.6u
meas tran static  avg i(vdda) from=4.8u to=5u
meas tran supply  avg i(vdda) from=1.5u to=2.5u
if phi1_idle lt 0 or phi1e_b_idle lt 0 or phi1c_idle lt 0 or phi2_idle lt 0 or pre_idle lt 0 or pre_active lt 0 or static gt 0.5 or supply gt 0.5
  let failed = 1
end

if failed
  echo "Error: a measurement failed"
  quit 1
end

* ======================================================================
* Figures
* ======================================================================
let tb_ns = (t_phi1e_rise - t_clk_rise)/1n
let phi1e_fall_ns = (t_phi1e_fall - t_clk_fall)/1n
let phi1_lag_ns = (t_phi1_fall - t_phi1e_fall)/1n
let bbm_hold_ns = (t_phi1c_rise - t_phi1_fall)/1n
let bbm_track_ns = (t_phi1_rise - t_phi1c_fall)/1n
let phi2_rise_ns = (t_phi2_rise - t_clk_fall)/1n
let phi2_gap_ns = (t_phi1e_rise - t_phi2_fall)/1n
let phi2_after_phi1c_ns = (t_phi2_rise - t_phi1c_rise)/1n
let phi1_after_phi2_ns = (t_phi1_rise - t_phi2_fall)/1n
let run_low_ok = phi1_idle lt low and phi1e_b_idle gt high and phi1c_idle gt high and phi2_idle gt high and pre_idle gt high and pre_active lt low
let static_na = -static/1n
let supply_ua = -supply/1u
print tb_ns phi1e_fall_ns phi1_lag_ns bbm_hold_ns bbm_track_ns phi2_rise_ns phi2_gap_ns
print phi2_after_phi1c_ns phi1_after_phi2_ns run_low_ok static_na supply_ua
.endc

.end
