* ----------------------------------------------------------------------
* hold.inc  held output with sw swinging against sw held
* ----------------------------------------------------------------------
* Two channels see the same converter until the hold edge at 4.5 us. Then the
* swinging side turns its low side off as usual, while the reference side keeps
* it on, so sw stays at its tracked level through the valid window.

.include harness.inc
.include sequencer_gates.inc

* The Icarus co-simulation loads once in an ngspice process, so both sequencers here
* are the synthesised netlist on kit cells.
.include clock.inc
.include powerstage.inc

* enable on vcore
ven     en_src  0  pwl(0 0 200n 0 202n {vcore})

* swinging side, the harness channel
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f
vhsg    hs_src  0  pulse(0.3 3.6 20n 2n 2n 518n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
xpower  ks sw hs_src ls_src out  powerstage

* reference side, low side held on from 4.04 us
xseqr   clk rst_n en bias_ok_r bias_en_r run_r ready_r clk_gated_r vcore 0  sequencer_cells
xdutr   ks_r sw_r outp_r outn_r clk_gated_r bias_en_r run_r bias_ok_r vdda vcore 0  channel
cloadpr outp_r  0  1p
cloadnr outn_r  0  1p
vhsgr   hs_src_r  0  pwl(0 0.3  20n 0.3  22n 3.6  540n 3.6  542n 0.3
+                        1.02u 0.3  1.022u 3.6  1.54u 3.6  1.542u 0.3
+                        2.02u 0.3  2.022u 3.6  2.54u 3.6  2.542u 0.3
+                        3.02u 0.3  3.022u 3.6  3.54u 3.6  3.542u 0.3
+                        4.02u 0.3  4.022u 3.6)
vlsgr   ls_src_r  0  pwl(0 0  40n 0  42n 3.3  520n 3.3  522n 0
+                        1.04u 0  1.042u 3.3  1.52u 3.3  1.522u 0
+                        2.04u 0  2.042u 3.3  2.52u 3.3  2.522u 0
+                        3.04u 0  3.042u 3.3  3.52u 3.3  3.522u 0
+                        4.04u 0  4.042u 3.3)
xpowerr ks_r sw_r hs_src_r ls_src_r out  powerstage

* converter output, steady with about 150 mA at the hold edge
vout    out  0  pwl(0 2.58  2n 2.58  4n 0.947)

.save v(ks) v(sw) v(outp) v(outn) v(ks_r) v(sw_r) v(outp_r) v(outn_r)
.tran 1n 5.04u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let held = v(outp) - v(outn)
let held_r = v(outp_r) - v(outn_r)
let input = v(ks) - v(sw)
let input_r = v(ks_r) - v(sw_r)

* same input at the hold edge
let vin = -1
let vin_r = -1
meas tran vin   find input   at=4.501u
meas tran vin_r find input_r at=4.501u
if vin = -1 or vin_r = -1
  let failed = 1
end
let input_mv = vin/1m
let input_offset_uv = (vin - vin_r)/1u

* sw swing seen by the swinging side
let sw_low = 9
let sw_high = -9
meas tran sw_low  min v(sw) from=4.51u to=4.6u
meas tran sw_high max v(sw) from=4.51u to=5.0u
if sw_low = 9 or sw_high = -9
  let failed = 1
end

* held output difference over the valid window, input-referred
let shift = abs(held - held_r)/6
let disturbance = -1
meas tran disturbance max shift from=4.9u to=5.02u
if disturbance = -1
  let failed = 1
end
let disturbance_mv = disturbance/1m
print input_mv input_offset_uv sw_low sw_high disturbance_mv

if failed
  echo "Error: a hold measurement failed"
  quit 1
end
.endc
