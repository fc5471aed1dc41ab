* current from both supplies with the channel disabled
* ----------------------------------------------------------------------
* powerdown.sp  power-down current, vdrv and stress with sw dipping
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
* en low from power-up, then one enable and disable cycle
*   power-down from power-up     0 to 3.3 us, current from 2 to 3 us
*   enabled                      3.3 to 6.6 us, run must rise and a sample be held
*   power-down after the cycle   6.6 us on, current from 12.5 to 13.5 us
* After a disable the local rails recharge through their diodes, and the current
* falls as about 1/t, still 1 uA at ff_hot 4 us later, so the second window
* opens 6 us after the cycle.
ven     en_src  0  pwl(0 0  3.3u 0  3.302u {vcore}  6.6u {vcore}  6.602u 0)

* sequencer
* The sequencer is its netlist on kit cells, so that its leakage and clock power count.
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_cells
cwclk   clk  0  5f
cwen    en   0  5f

* switch node, clk running
* sw swings from -0.8 V to 3.6 V as the converter drives it. A source through the
* trace resistance stands in for the converter, because its switches took most
* of the run's time. Its top is 5 mV short of 3.6 V, because the channel's own
* current through the trace lifted sw 1 uV above it.
vks     ks_src  0  0
vsw     sw_src  0  pwl(0 3.595  18n 3.595  20n -0.8  38n -0.8  40n -0.07  518n -0.07  520n -0.8
+                         538n -0.8  540n 3.595  1u 3.595) r=0
rks     ks_src  ks  0.2
rsw     sw_src  sw  0.2

* solver option
* Keep the truncation tolerance at 1, as XSPICE devices set it in the other
* benches. At 7 the run stopped with a time step too small at the start of a
* track, with the sequencer on kit cells as here.
.option trtol=1

* saved nodes
* The hv terminals of the channel for its stress figure, and the measured nodes
.include ../build/channel.save
.save v(en) v(run) v(bias_ok) v(vcore) v(xdut.vdrv_p) v(xdut.vdrv_n) i(vdda) i(vcore)
.tran 5n 13.5u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write powerdown.raw

let failed = 0
let half = vecmax(v(vcore))/2

* one enable and disable cycle, run high through the hold edge at 6.5 us
let t_run = -1
let t_drop = -1
meas tran t_run  when v(run)=$&half rise=1 td=3.3u
meas tran t_drop when v(run)=$&half fall=1 td=6.55u
if t_run = -1 or t_drop = -1 or t_run gt 6.01u or t_drop gt 6.65u
  echo "Error: the channel did not run and power down again"
  let failed = 1
end

* power-down state in both windows
let ok_a = -1
let ok_b = -1
meas tran ok_a max v(bias_ok) from=2u to=3u
meas tran ok_b max v(bias_ok) from=12.5u to=13.5u
if ok_a = -1 or ok_b = -1
  let failed = 1
else
  if ok_a gt half or ok_b gt half
    echo "Error: bias_ok was high in a power-down window"
    let failed = 1
  end
end

* dips and tops of sw in both windows
let low_a = 9
let low_b = 9
let sw_high_v = -9
meas tran low_a     min v(sw) from=2u to=3u
meas tran low_b     min v(sw) from=12.5u to=13.5u
meas tran sw_high_v max v(sw) from=0  to=13.5u
if low_a = 9 or low_b = 9 or sw_high_v = -9
  let failed = 1
else
  let sw_low_v = low_a
  if low_b lt low_a
    let sw_low_v = low_b
  end
  if abs(low_a + 0.8) gt 20m or abs(low_b + 0.8) gt 20m or sw_high_v lt 3.58 or sw_high_v gt 3.6
    echo "Error: sw did not swing from -0.8 V to 3.6 V within 20 mV"
    let failed = 1
  end
  print sw_low_v sw_high_v
end

* vdrv of both T-switches over the whole run
let vdrv_v = -1
meas tran vdrv_v max v(xdut.vdrv_p) from=0 to=13.5u
if vdrv_v = -1
  let failed = 1
end
print vdrv_v
let vdrv_v = -1
meas tran vdrv_v max v(xdut.vdrv_n) from=0 to=13.5u
if vdrv_v = -1
  let failed = 1
end
print vdrv_v

* current from both supplies, from power-up and after the cycle
let analog = 1
let core = 1
meas tran analog avg i(vdda)  from=2u to=3u
meas tran core   avg i(vcore) from=2u to=3u
if analog = 1 or core = 1
  let failed = 1
end
let current_ua = -(analog + core)/1u
print current_ua
let analog = 1
let core = 1
meas tran analog avg i(vdda)  from=12.5u to=13.5u
meas tran core   avg i(vcore) from=12.5u to=13.5u
if analog = 1 or core = 1
  let failed = 1
end
let current_ua = -(analog + core)/1u
print current_ua

if failed
  echo "Error: a power-down measurement failed"
  quit 1
end
.endc
.end
