* powerdown.sp  current from both supplies with the channel disabled

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_gates.inc
.include clock.inc
.include powerstage.inc

* en held low, clk running, sw switching
ven     en_src  0  0
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f

* converter at about 75 mV
vhsg    hs_src  0  pulse(0.3 3.6 20n 2n 2n 518n 1u)
vlsg    ls_src  0  pulse(0 3.3 40n 2n 2n 478n 1u)
vout    out     0  pwl(0 2.58  2n 2.58  4n 0.947)
xpower  ks sw hs_src ls_src out  powerstage

.save v(sw) v(vcore) v(xdut.phi1) i(vdda) i(vcore)
.tran 1n 8u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0

* mean over four whole periods after the start
let analog = 1
let core = 1
let phi1_max_v = -1
meas tran analog avg i(vdda)  from=4u to=8u
meas tran core   avg i(vcore) from=4u to=8u
meas tran phi1_max_v max v(xdut.phi1) from=0 to=8u
if analog = 1 or core = 1 or phi1_max_v = -1
  let failed = 1
end
let vdda_ua = -analog/1u
let vcore_ua = -core/1u
let current_ua = vdda_ua + vcore_ua
print vdda_ua vcore_ua current_ua phi1_max_v

if failed
  echo "Error: a power-down measurement failed"
  quit 1
end
.endc
.end
