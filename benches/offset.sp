* offset.sp  input-referred offset at 0 mV, one mismatch sample a run

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc

* enable on vcore
ven     en_src  0  pwl(0 0 200n 0 202n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* 0 mV input through 0.5 ohm
vks     ks_src  0  0
vsw     sw_src  0  0
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(outp) v(outn)
.tran 1n 5u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let held = v(outp) - v(outn)
let offset = -9
meas tran offset find held at=4.901u
if offset = -9
  echo "Error: the offset measurement failed"
  quit 1
end
let offset_mv = offset/6/1m
print offset_mv
.endc
.end
