* wake.sp  enable to ready, from power-down and from zero charge

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_gates.inc

* The Icarus co-simulation loads once in an ngspice process, so both sequencers here
* are the synthesised netlist on kit cells.
.include clock.inc

* full-scale DC input to both channels
vks     ks_src  0  0
vsw     sw_src  0  -150m

* from power-down, the harness channel
* Its supplies are up from the start, so it settles in power-down, and en rises at 3 us.
ven     en_src  0  pwl(0 0 3u 0 3.002u {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

* from zero charge
* Every node starts at 0 V, the supplies ramp up in 1 us and en rises at 1.2 us.
vdda_z   vdda_z_src   0  pwl(0 0 1u {vdd})
vcore_z  vcore_z_src  0  pwl(0 0 1u {vcore})
rvdda_z  vdda_z_src   vdda_z   0.5
rvcore_z vcore_z_src  vcore_z  0.5
vrst_z   rst_z_src    0  pwl(0 0 1.1u 0 1.102u {vcore})
ven_z    en_z_src     0  pwl(0 0 1.2u 0 1.202u {vcore})
rrst_z   rst_z_src    rst_n_z  100
ren_z    en_z_src     en_z     100
vclk_z   clk_z_src    0  pwl(0 0 1.1u 0 1.102u {vcore} 1.5u {vcore} 1.502u 0 2u 0 2.002u {vcore}
+                           2.5u {vcore} 2.502u 0 3u 0 3.002u {vcore} 3.5u {vcore} 3.502u 0 4u 0 4.002u {vcore}
+                           4.5u {vcore} 4.502u 0 5u 0 5.002u {vcore} 5.5u {vcore} 5.502u 0 6u 0 6.002u {vcore}
+                           6.5u {vcore} 6.502u 0 7u 0 7.002u {vcore} 7.5u {vcore} 7.502u 0 8u 0 8.002u {vcore}
+                           8.5u {vcore} 8.502u 0 9u 0 9.002u {vcore} 9.5u {vcore} 9.502u 0
+                           10u 0 10.002u {vcore} 10.5u {vcore} 10.502u 0)
rclk_z   clk_z_src    clk_z  50
xseqz    clk_z rst_n_z en_z bias_ok_z bias_en_z run_z ready_z clk_gated_z vcore_z 0  sequencer_cells
cwclkz   clk_z  0  5f
cwenz    en_z   0  5f
xdutz    ks_z sw_z outp_z outn_z clk_gated_z bias_en_z run_z bias_ok_z vdda_z vcore_z 0  channel
rks_z    ks_src  ks_z  0.5
rsw_z    sw_src  sw_z  0.5
cloadpz  outp_z  0  1p
cloadnz  outn_z  0  1p

.save v(en) v(ready) v(outp) v(outn) v(en_z) v(ready_z) v(outp_z) v(outn_z) v(vcore)
* Every node starts at 0 V with no operating point, which is the zero-charge state of the
* second channel. An operating point with its rails at 0 V did not converge.
.tran 1n 10.6u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let half = mean(v(vcore))/2
let held = v(outp) - v(outn)
let held_z = v(outp_z) - v(outn_z)
let common = (v(outp) + v(outn))/2
let common_z = (v(outp_z) + v(outn_z))/2

* from power-down
let t_en = -1
let t_ready = -1
meas tran t_en    when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1 td=$&t_en
if t_en = -1 or t_ready = -1
  let failed = 1
else
  let t_settled = t_ready + 3u
  let at_ready = -9
  let settled = -9
  let common_v = -9
  meas tran at_ready find held   at=t_ready
  meas tran settled  find held   at=t_settled
  meas tran common_v find common at=t_ready
  if at_ready = -9 or settled = -9 or common_v = -9
    let failed = 1
  end
  let ready_us = (t_ready - t_en)/1u
  let error_pct = 100*abs(at_ready - settled)/abs(settled)
  print ready_us error_pct common_v
end

* from zero charge
let t_en_z = -1
let t_ready_z = -1
meas tran t_en_z    when v(en_z)=$&half rise=1
meas tran t_ready_z when v(ready_z)=$&half rise=1 td=$&t_en_z
if t_en_z = -1 or t_ready_z = -1
  let failed = 1
else
  let t_settled_z = t_ready_z + 3u
  let at_ready_z = -9
  let settled_z = -9
  let common_v = -9
  meas tran at_ready_z find held_z   at=t_ready_z
  meas tran settled_z  find held_z   at=t_settled_z
  meas tran common_v   find common_z at=t_ready_z
  if at_ready_z = -9 or settled_z = -9 or common_v = -9
    let failed = 1
  end
  let ready_us = (t_ready_z - t_en_z)/1u
  let error_pct = 100*abs(at_ready_z - settled_z)/abs(settled_z)
  print ready_us error_pct common_v
end

if failed
  echo "Error: a wake measurement failed"
  quit 1
end
.endc
.end
