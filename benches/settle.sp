* full-scale step settling against an extended hold
* ----------------------------------------------------------------------
* settle.sp  full-scale step settling against an extended hold
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc

* ======================================================================
* Stimulus
* ======================================================================
* clock with one long hold
* The hold from 4.5 us lasts 1.5 us, so its end gives the final value.
vclk    clk_src  0  pwl(0 0  1u 0  1.002u {vcore}  1.5u {vcore}  1.502u 0
+                   2u 0  2.002u {vcore}  2.5u {vcore}  2.502u 0
+                   3u 0  3.002u {vcore}  3.5u {vcore}  3.502u 0
+                   4u 0  4.002u {vcore}  4.5u {vcore}  4.502u 0
+                   6u 0  6.002u {vcore}  6.5u {vcore}  6.502u 0)
rclk    clk_src  clk  50

* enable and sequencer RTL
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* inputs, 0 mV held at 3.5 us, then 150 mV held at 4.5 us
vks     ks_src  0  0
vsw     sw_src  0  pwl(0 0  3.92u 0  3.94u -150m)
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ks) v(sw) v(outp) v(outn)
.tran 1n 5.95u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write settle.raw v(ks) v(sw) v(outp) v(outn)

let failed = 0
let held = v(outp) - v(outn)

* step from the previous sample to the final value of the long hold
let start = -9
let final = -9
meas tran start find held at=3.901u
meas tran final avg held from=5.9u to=5.95u
if start = -9 or final = -9
  let failed = 1
end
let band = 0.005*abs(final - start)
let upper = final + band
let lower = final - band

* last exit from the band after the hold edge
* A side that the output never crosses after the edge gives no time, so it may fail.
let t_upper = 0
let t_lower = 0
meas tran t_upper when held=$&upper cross=last from=4.501u
meas tran t_lower when held=$&lower cross=last from=4.501u
if t_upper = 0 and t_lower = 0
  let failed = 1
end
let t_last = t_lower
if t_upper > t_lower
  let t_last = t_upper
end
let settle_ns = (t_last - 4.501u)/1n
print settle_ns

if failed
  echo "Error: a settling measurement failed"
  quit 1
end
.endc
.end
