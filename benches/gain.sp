* held output against DC inputs from 0 to 150 mV
* ----------------------------------------------------------------------
* gain.sp  held output against DC inputs from 0 to 150 mV
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc

* ======================================================================
* Stimulus
* ======================================================================
* enable and sequencer RTL
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* inputs
* DC levels through 0.5 ohm, each held over one track; sw steps in the hold after
* each read. The low and the full-scale level bound the range; the channel bench
* covers the levels between.
vks     ks_src  0  0
vsw     sw_src  0  pwl(0 0  3.92u 0  3.94u -25m  4.92u -25m  4.94u -150m)
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ks) v(sw) v(outp) v(outn) v(run) v(vcore)
.tran 5n 5.92u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let held = v(outp) - v(outn)
let input = v(ks) - v(sw)

* 0 mV point, a held sample once run is high
let half = vecmax(v(vcore))/2
let flag = -1
meas tran flag find v(run) at=3.5u
if flag = -1 or flag lt half
  echo "Error: run was not high at the first hold edge"
  let failed = 1
end
let vin0 = -1
let vheld0 = -1
meas tran vin0   find input at=3.501u
meas tran vheld0 find held  at=3.901u
if vin0 = -1 or vheld0 = -1
  let failed = 1
end

* each step against the 0 mV point
let k = 4
while k <= 5
  let t_hold = k*1u + 501n
  let t_read = t_hold + 400n
  let vin = -1
  let vheld = -1
  meas tran vin   find input at=t_hold
  meas tran vheld find held  at=t_read
  if vin = -1 or vheld = -1
    let failed = 1
  end
  let gain = (vheld - vheld0)/(vin - vin0)
  print gain
  let k = k + 1
end

if failed
  echo "Error: a gain measurement failed"
  quit 1
end
.endc
.end
