* ----------------------------------------------------------------------
* hold.inc  held output with sw swinging against sw held
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
* Two channels see the same converter until the hold edge at 3.5 us, the first
* after run rises. Then the swinging side turns its low side off as usual, while
* the reference side keeps it on, so sw stays at its tracked level through the
* valid window. One sequencer drives both channels, as it will drive the second
* channel of the macro.
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc
.include powerstage.inc

* reference channel
xdutr   ks_r sw_r outp_r outn_r clk_gated bias_en run bias_ok_r vdda vcore 0  channel
cloadpr outp_r  0  1p
cloadnr outn_r  0  1p

* ======================================================================
* Stimulus
* ======================================================================
* enable and sequencer RTL
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* swinging side
* The run starts in the dead time after a high phase, with the current of that
* phase, so the inductor current stays positive from the first period on.
vhsg    hs_src  0  pulse(3.6 0.3 540n 2n 2n 478n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
xpower  ks sw hs_src ls_src out  powerstage

* reference side, low side held on from 3.04 us
vhsgr   hs_src_r  0  pwl(0 3.6  540n 3.6  542n 0.3  1.02u 0.3  1.022u 3.6
+                        1.54u 3.6  1.542u 0.3  2.02u 0.3  2.022u 3.6
+                        2.54u 3.6  2.542u 0.3  3.02u 0.3  3.022u 3.6)
vlsgr   ls_src_r  0  pwl(0 0  40n 0  42n 3.3  520n 3.3  522n 0
+                        1.04u 0  1.042u 3.3  1.52u 3.3  1.522u 0
+                        2.04u 0  2.042u 3.3  2.52u 3.3  2.522u 0
+                        3.04u 0  3.042u 3.3)
xpowerr ks_r sw_r hs_src_r ls_src_r out  powerstage

* converter output, about 145 mA at the hold edge
vout    out  0  1.1
.param  inductor_start = 0.225

* saved nodes
* The hv terminals of the swinging channel, for its stress figure
.include ../build/channel.save
.save v(ks) v(sw) v(outp) v(outn) v(ks_r) v(sw_r) v(outp_r) v(outn_r) v(ready) v(vcore)
.csparam sw_dip = {sw_dip}
.tran 1n 4.02u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write hold.raw

let failed = 0
let half = vecmax(v(vcore))/2
let held = v(outp) - v(outn)
let held_r = v(outp_r) - v(outn_r)
let input = v(ks) - v(sw)
let input_r = v(ks_r) - v(sw_r)

* same input at the hold edge, held sample valid
let vin = -1
let vin_r = -1
let flag = -1
meas tran vin   find input    at=3.501u
meas tran vin_r find input_r  at=3.501u
meas tran flag  find v(ready) at=4.01u
if vin = -1 or vin_r = -1 or flag = -1
  let failed = 1
else
  if abs(vin - vin_r) gt 1u or flag lt half
    echo "Error: the two channels did not hold the same valid input"
    let failed = 1
  end
end

* swing of sw, the dip over the hold and the top over the whole run
let sw_low_v = 9
let sw_high_v = -9
let sw_top = -9
meas tran sw_low_v  min v(sw) from=3.5u to=4.02u
meas tran sw_top    max v(sw) from=3.5u to=4.02u
meas tran sw_high_v max v(sw) from=0    to=4.02u
if sw_low_v = 9 or sw_high_v = -9 or sw_top = -9
  let failed = 1
else
  if abs(sw_low_v - sw_dip) gt 20m or sw_top lt 3.58 or sw_high_v gt 3.6
    echo "Error: sw did not swing from $&sw_dip V to 3.6 V within 20 mV"
    let failed = 1
  end
end
print sw_low_v sw_high_v

* held output difference over the valid window, input-referred
let shift = abs(held - held_r)/6
let disturbance = -1
meas tran disturbance max shift from=3.9u to=4.02u
if disturbance = -1
  let failed = 1
end
let disturbance_mv = disturbance/1m
print disturbance_mv

if failed
  echo "Error: a hold measurement failed"
  quit 1
end
.endc
