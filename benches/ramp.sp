* vdda ramping over 20 us after en, ready against the held output
* ----------------------------------------------------------------------
* ramp.sp  vdda ramping after en, ready against the held output
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/channel.spice
.include ../cells/gainstage.spice
.include sequencer_rtl.inc
.include clock.inc

* channel, sequencer RTL and next stage
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel
cloadp  outp  0  1p
cloadn  outn  0  1p
.option rshunt=1e12 klu

* ======================================================================
* Stimulus
* ======================================================================
* Every node starts at 0 V. vcore comes up in 100 ns, en rises at 0.5 us and
* vdda ramps from 0 over 20 us from 1 us.
vdda    vdda     0  pwl(0 0  1u 0  21u {vdd})
vcore   vcore    0  pwl(0 0  100n {vcore})
vrst    rst_src  0  pwl(0 0  150n 0  152n {vcore})
ven     en_src   0  pwl(0 0  500n 0  502n {vcore})
rrst    rst_src  rst_n  100
ren     en_src   en     100

* full-scale DC input
vks     ks_src  0  0
vsw     sw_src  0  -150m
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ks) v(sw) v(outp) v(outn) v(ready) v(vcore)
.tran 10n 22.92u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let half = vecmax(v(vcore))/2
let held = v(outp) - v(outn)
let input = v(ks) - v(sw)

* every read instant with ready high must hold a valid output
let invalid_reads = 0
let ready_reads = 0
let k = 1
while k <= 22
  let t_hold = k*1u + 501n
  let t_read = t_hold + 400n
  let vin = -9
  let vheld = -9
  let flag = -9
  meas tran vin   find input    at=t_hold
  meas tran vheld find held     at=t_read
  meas tran flag  find v(ready) at=t_read
  if vin = -9 or vheld = -9 or flag = -9
    let failed = 1
  end
  if flag gt half
    let ready_reads = ready_reads + 1
    if abs(vheld/6 - vin) gt 6.75m
      let invalid_reads = invalid_reads + 1
    end
  end
  let k = k + 1
end
print ready_reads invalid_reads

if failed
  echo "Error: a ramp measurement failed"
  quit 1
end
.endc
.end
