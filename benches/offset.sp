* input-referred offset at 0 mV, one mismatch sample a run
* ----------------------------------------------------------------------
* offset.sp  input-referred offset at 0 mV, one mismatch sample
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
* The harness starts every node at 0 V, so no sample needs an operating point,
* which some mismatch samples did not find.
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc

* ======================================================================
* Stimulus
* ======================================================================
* enable and sequencer RTL
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* 0 mV input through 0.5 ohm
vks     ks_src  0  0
vsw     sw_src  0  0
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(outp) v(outn) v(run) v(vcore)
.tran 10n 3.92u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let half = vecmax(v(vcore))/2

* the hold edge at 3.5 us takes a valid sample
let flag = -1
meas tran flag find v(run) at=3.5u
if flag = -1 or flag lt half
  echo "Error: run was not high at the hold edge"
  let failed = 1
end

let held = v(outp) - v(outn)
let offset = -9
meas tran offset find held at=3.901u
if offset = -9
  let failed = 1
end
let offset_mv = offset/6/1m
print offset_mv

if failed
  echo "Error: an offset measurement failed"
  quit 1
end
.endc
.end
