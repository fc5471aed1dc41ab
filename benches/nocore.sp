* nocore.sp  vdda up with vcore absent for 50 us

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/channel.spice
.include ../cells/gainstage.spice
.include sequencer_gates.inc
.include powerstage.inc

* vdda ramps up in 10 us, vcore stays at 0 V
vdda    vdda   0  pwl(0 0 10u {vdd})
vcore   vcore  0  0

* core inputs, all without their supply
vrst    rst_src  0  0
ven     en_src   0  0
vclk    clk_src  0  0
rrst    rst_src  rst_n  100
ren     en_src   en     100
rclk    clk_src  clk    50

* channel and sequencer as kit cells
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel
cloadp  outp  0  1p
cloadn  outn  0  1p

* converter switching at about 75 mV
vhsg    hs_src  0  pulse(0.3 3.6 20n 2n 2n 518n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
vout    out     0  pwl(0 2.58  2n 2.58  4n 0.947)
xpower  ks sw hs_src ls_src out  powerstage

.option rshunt=1e12
.save v(xdut.phi1) v(xdut.phi1e_b) v(vdda) i(vdda) i(vcore)
.tran 2n 50u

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
let phi1e_b_low = -1
meas tran analog avg i(vdda)  from=30u to=50u
meas tran core   avg i(vcore) from=30u to=50u
meas tran phi1_v max v(xdut.phi1) from=0 to=50u
meas tran phi1e_b_low min v(xdut.phi1e_b) from=10u to=50u
if analog = 1 or core = 1 or phi1_v = -1 or phi1e_b_low = -1
  let failed = 1
end
let nocore_ua = (-analog - core)/1u
print nocore_ua phi1_v phi1e_b_low

if failed
  echo "Error: a measurement without vcore failed"
  quit 1
end
.endc
.end
