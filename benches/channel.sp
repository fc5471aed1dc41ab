* channel.sp  whole sense channel with the power stage, 9 held samples

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc
.include powerstage.inc

* converter
* The output is held where the low-side current at the hold edge is about 10 mA, then
* ramped so that the current stays positive through every dead time up to 150 mV. The
* ramp ends lower on the slow rail, where the cold switch has less resistance.
.param vout_end = {vdd < 3.1 ? -0.7 : (vdd > 3.5 ? -0.3 : -0.45)}
vhsg    hs_src  0  pulse(0.3 3.6 20n 2n 2n 518n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
vout    out     0  pwl(0 3.19  2n 3.19  4n 1.52  3.6u 1.52  11.6u {vout_end})
xpower  ks sw hs_src ls_src out  powerstage

* enable on vcore
ven     en_src  0  pwl(0 0 200n 0 202n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* saved nodes
* Only the hv terminals of the channel and the measured nodes, to keep the raw file small.
.include ../build/channel.save
.save v(ks) v(sw) v(outp) v(outn) v(clk) v(vdda) v(vcore) v(xdut.phi1e_b)

.tran 1n 12u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write channel.raw

let failed = 0
let half = mean(v(vcore))/2
let half_a = mean(v(vdda))/2
let held = v(outp) - v(outn)
let input = v(ks) - v(sw)

* held output against the input at each hold edge
let k = 3
while k <= 11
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
  let input_mv = vin/1m
  print input_mv error_mv
  let k = k + 1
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
