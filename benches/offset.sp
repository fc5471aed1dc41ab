* offset.sp  input-referred offset at 0 mV, one mismatch sample a run

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/channel.spice
.include ../cells/gainstage.spice
.include sequencer_rtl.inc
.include clock.inc

* Every node starts at 0 V and the rails ramp up in 0.5 us. Some mismatch
* samples found no operating point, and this start needs none.
vdda    vdda   0  pwl(0 0 0.5u {vdd})
vcore   vcore  0  pwl(0 0 0.5u {vcore})
vrst    rst_src  0  pwl(0 0 0.6u 0 0.602u {vcore})
ven     en_src   0  pwl(0 0 0.7u 0 0.702u {vcore})
rrst    rst_src  rst_n  100
ren     en_src   en     100

* channel and sequencer
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel
cloadp  outp  0  1p
cloadn  outn  0  1p

* 0 mV input through 0.5 ohm
vks     ks_src  0  0
vsw     sw_src  0  0
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.option rshunt=1e12
.save v(outp) v(outn)
.tran 1n 5u uic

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
