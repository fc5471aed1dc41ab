* active current from both supplies at 1 MS/s
* ----------------------------------------------------------------------
* supply.sp  active current from both supplies at 1 MS/s
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_gates.inc
.include clock.inc

* ======================================================================
* Stimulus
* ======================================================================
* enable and sequencer
* The sequencer is its netlist on kit cells, so that its leakage and clock power count.
ven     en_src  0  pwl(0 0 500n 0 502n {vcore})
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f

* mid-scale DC input
vks     ks_src  0  0
vsw     sw_src  0  -75m
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

.save v(ready) v(vcore) i(vdda) i(vcore)
.tran 1n 5u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run

let failed = 0
let half = vecmax(v(vcore))/2

* running before the window
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1 td=0.5u
if t_ready = -1 or t_ready gt 4.01u
  echo "Error: ready did not rise before the current window"
  let failed = 1
end

* mean over one whole period once running
let analog = 1
let core = 1
meas tran analog avg i(vdda)  from=4u to=5u
meas tran core   avg i(vcore) from=4u to=5u
if analog = 1 or core = 1
  let failed = 1
end
let active_ua = -(analog + core)/1u
print active_ua

if failed
  echo "Error: a supply measurement failed"
  quit 1
end
.endc
.end
