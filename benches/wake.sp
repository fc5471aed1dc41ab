* enable to ready at three phases of clk, from zero charge and from power-down
* ----------------------------------------------------------------------
* wake.sp  enable to ready at three phases of clk
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include harness.inc
.include sequencer_rtl.inc
.include clock.inc

* ======================================================================
* Stimulus
* ======================================================================
* en at three phases of clk
* One channel wakes three times, 250 ns or more apart in phase. The first wake
* starts from zero charge, the others from power-down, which with the first
* brackets the charge that a long power-down leaves. The 85 ns phase enables
* the bias as a track would start. Each window gives ready 5.02 us to rise.
*   wake   window opens   phase    window closes
*   1       0.585 us      585 ns    5.605 us
*   2       6.085 us       85 ns   11.105 us
*   3      12.335 us      335 ns   end
vwin    win_src  0  pwl(0 0  0.585u 0  0.587u {vcore}  5.605u {vcore}  5.607u 0
+                          6.085u 0  6.087u {vcore}  11.105u {vcore}  11.107u 0
+                          12.335u 0  12.337u {vcore})
varm    arm_src  0  pwl(0 {vcore}  12u {vcore}  12.002u 0)
rwin    win_src  win  100
rarm    arm_src  arm  100

* en cut at ready
* In the first two windows en falls as soon as ready has risen, so the channel
* idles in power-down for the rest of the window. ready sets a kit flop that the
* closed window clears. The last window stays open for the settled output.
xseen   seen    ready  arm     win    vcore  0  sg13g2_dfrbpq_1
xseenb  seen_b  seen   vcore   0      sg13g2_inv_1
xengate en_src  win    seen_b  vcore  0      sg13g2_and2_1

* sequencer as RTL
xseq    clk rst_n en bias_ok bias_en run ready clk_gated vcore 0  sequencer_rtl

* full-scale DC input
vks     ks_src  0  0
vsw     sw_src  0  -150m
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

* saved nodes
* The hv terminals of the channel for its stress figure, and the measured nodes
.include ../build/channel.save
.save v(win) v(en) v(ready) v(bias_ok) v(vcore)
.tran 5n 18.36u uic

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
run
write wake.raw

let failed = 0
let half = vecmax(v(vcore))/2
let held = v(outp) - v(outn)
compose starts values 0.3u 5.9u 12.2u

* settled held output, the next sample after the last ready edge
let t_en = -1
let t_ready = -1
let settled = -9
meas tran t_en    when v(en)=$&half    rise=1 td=12.2u
meas tran t_ready when v(ready)=$&half rise=1 td=$&t_en
if t_en = -1 or t_ready = -1
  echo "Error: the last wake gave no ready edge"
  quit 1
end
let t_settled = t_ready + 1u
meas tran settled find held at=$&t_settled
if settled = -9
  echo "Error: the settled output could not be read"
  quit 1
end

* each wake
let index = 0
while index < 3
  let start = starts[index]
  let t_en = -1
  let t_fall = -1
  let t_ready = -1
  let ready_before = -1
  let ok_before = -1
  let at_ready = -9
  meas tran t_en    when v(en)=$&half rise=1 td=$&start
  let t_before = t_en - 20n
  meas tran ready_before find v(ready)   at=$&t_before
  meas tran ok_before    find v(bias_ok) at=$&t_before
  meas tran t_ready when v(ready)=$&half rise=1 td=$&t_en
  if index < 2
    meas tran t_fall when v(win)=$&half fall=1 td=$&t_en
  else
    let t_fall = 18.36u
  end
  if t_en = -1 or t_ready = -1 or t_fall = -1 or ready_before = -1 or ok_before = -1
    let failed = 1
  else
    if ready_before gt half or ok_before gt half
      echo "Error: the channel was not in power-down before en rose"
      let failed = 1
    end
    if t_ready gt t_fall
      echo "Error: ready did not rise within the window"
      let failed = 1
    end
    meas tran at_ready find held at=$&t_ready
    if at_ready = -9
      let failed = 1
    end
    let ready_us = (t_ready - t_en)/1u
    let error_pct = 100*abs(at_ready - settled)/abs(settled)
    print ready_us error_pct
  end
  let index = index + 1
end

if failed
  echo "Error: a wake measurement failed"
  quit 1
end
.endc
.end
