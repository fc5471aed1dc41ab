* whole sense channel with the power stage
* ----------------------------------------------------------------------
* channel.sp  whole sense channel with the power stage
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc
.include powerstage.inc

* ======================================================================
* Stimulus
* ======================================================================
* enable and sequencer RTL
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* converter
* The output holds the low-side current at the hold edge near 10 mA, then ramps
* it over three periods so that the four reads span the input range and the
* last reaches about 150 mV. The ramp ends lower at ss_cold, where the cold
* switch has less resistance. vcore names the corner, because the power stage
* does not follow vdda. The run starts in the dead time after a high phase,
* with the current of that phase.
.param vout_end = {vcore < 1.1 ? -1.95 : (vcore > 1.3 ? -1.08 : -1.4)}
vhsg    hs_src  0  pulse(3.6 0.3 540n 2n 2n 478n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
vout    out     0  pwl(0 1.52  3.6u 1.52  6.6u {vout_end})
xpower  ks sw hs_src ls_src out  powerstage
.param  inductor_start = 0.11

* saved nodes
* The hv terminals of the channel for its stress figure, and the measured nodes
.include ../build/channel.save
.save v(ks) v(sw) v(outp) v(outn) v(clk) v(vdda) v(vcore) v(xdut.phi1e_b)
.tran 2n 6.92u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write channel.raw

let failed = 0
let half = vecmax(v(vcore))/2
let half_a = vecmax(v(vdda))/2
let held = v(outp) - v(outn)
let input = v(ks) - v(sw)

* held output against the input at each hold edge
let k = 3
while k <= 6
  let t_hold = k*1u + 501n
  let t_read = t_hold + 400n
  let vin = -1
  let vheld = -1
  meas tran vin   find input at=t_hold
  meas tran vheld find held  at=t_read
  if vin = -1 or vheld = -1
    let failed = 1
  end
  let error_mv = abs(vheld/6 - vin)/1m
  print error_mv
  let k = k + 1
end

* full scale reached at the last hold edge
if vin lt 145m or vin gt 155m
  echo "Error: the input did not reach 150 mV within 5 mV at the last hold edge"
  let failed = 1
end

* sampling instant, autozero switches opening against the hold edge
let t_clk = -1
let t_open = -1
meas tran t_clk  when v(clk)=$&half fall=1 td=6u
meas tran t_open when v(xdut.phi1e_b)=$&half_a rise=1 td=6.4u
if t_clk = -1 or t_open = -1
  let failed = 1
end
let sample_ns = (t_open - t_clk)/1n
print sample_ns

if failed
  echo "Error: a channel measurement failed"
  quit 1
end
.endc
.end
