* supply.sp  active current from both supplies at 1 MS/s

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_gates.inc
.include clock.inc

* enable on vcore, sequencer as kit cells
ven     en_src  0  pwl(0 0 200n 0 202n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f

* mid-scale DC input
vks     ks_src  0  0
vsw     sw_src  0  -75m
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ready) v(vcore) i(vdda) i(vcore)
.tran 1n 7u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let half = mean(v(vcore))/2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready = -1
  let failed = 1
end

* mean over three whole periods once running
let analog = 1
let core = 1
meas tran analog avg i(vdda)  from=4u to=7u
meas tran core   avg i(vcore) from=4u to=7u
if analog = 1 or core = 1
  let failed = 1
end
let vdda_ua = -analog/1u
let vcore_ua = -core/1u
let active_ua = vdda_ua + vcore_ua
print vdda_ua vcore_ua active_ua

if failed
  echo "Error: a supply measurement failed"
  quit 1
end
.endc
.end
