* vdda up with vcore absent for 50 us
* ----------------------------------------------------------------------
* nocore.sp  vdda up with vcore absent for 50 us
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/channel.spice
.include ../cells/gainstage.spice
.include sequencer_gates.inc

* channel, sequencer on kit cells and next stage
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel
cloadp  outp  0  1p
cloadn  outn  0  1p
.option rshunt=1e12

* ======================================================================
* Stimulus
* ======================================================================
* Every node starts at 0 V, vdda ramps up in 10 us and vcore stays at 0 V.
vdda    vdda   0  pwl(0 0 10u {vdd})
vcore   vcore  0  0

* core inputs, all without their supply
vrst    rst_src  0  0
ven     en_src   0  0
vclk    clk_src  0  0
rrst    rst_src  rst_n  100
ren     en_src   en     100
rclk    clk_src  clk    50

* switch node
* The converter's controller runs on vcore too, so its switches are off and sw
* rests at 0 V.
vks     ks_src  0  0
vsw     sw_src  0  0
rks     ks_src  ks  0.2
rsw     sw_src  sw  0.2

* Only vdda moves, on its ramp. Keep the largest step at 10 ns, because with
* 50 ns the run stopped with a time step too small at ff, -40 C and 3.0 V.
.save v(xdut.phi1) i(vdda) i(vcore)
.tran 10n 50u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let analog = 1
let core = 1
let phi1_v = -1
meas tran analog avg i(vdda)  from=30u to=50u
meas tran core   avg i(vcore) from=30u to=50u
meas tran phi1_v max v(xdut.phi1) from=0 to=50u
if analog = 1 or core = 1 or phi1_v = -1
  let failed = 1
end
let nocore_ua = (-analog - core)/1u
print nocore_ua phi1_v

if failed
  echo "Error: a measurement without vcore failed"
  quit 1
end
.endc
.end
