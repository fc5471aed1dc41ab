* offset of the autozero and of injection at zero input, one track and hold
* ----------------------------------------------------------------------
* injection.sp  autozero level and held output at zero input
* ----------------------------------------------------------------------
.include @header@
.include @netlist@
.include @decks@/stage.inc

* ======================================================================
* Phases
* ======================================================================
* The phase generator runs from a clock at 90% of vdda through 200 ohm, as
* from the level shifters. The run starts from the hold's operating point
* and goes through one track, from 20 ns, and one hold, from 520 ns.
.param   swing = {0.9*vdd}
vclk     clk_src  0  pwl(0 0  20n 0  22n {swing}  520n {swing}  522n 0)
vrun     run_src  0  {swing}
ven      en_src   0  {swing}
rclk     clk_src  clk   200
rrun     run_src  run   200
renh     en_src   en_h  200
xphase   clk  run  en_h  phi1e_b  phi1  phi1_b  phi1c  phi2  phi2_b  pre  pre_b  vdda  0  phasegen

.save v(outp) v(outn) v(clk) v(phi2) v(xp) v(xn) v(vcm) v(bias_ok)
.tran 0.5n 930n

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0

op
if v(bias_ok) < 1.5 or v(phi2) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the starting operating point is not the biased stage in the hold"
  let failed = 1
end

run
let held = v(outp) - v(outn)
let clk_half = 0.5*vecmax(v(clk))
let phi2_half = 0.5*vecmax(v(phi2))

* hold edge, the hold nodes tied to vss, and the read 400 ns after the edge
let hold_edge = -1
let phi2_edge = -1
meas tran hold_edge when v(clk)=$&clk_half fall=1
meas tran phi2_edge when v(phi2)=$&phi2_half rise=1 td=$&hold_edge
if hold_edge < 500n or hold_edge > 530n or phi2_edge < hold_edge
  echo "Error: the hold edge or phi2 was not found"
  let failed = 1
end
let t_track = hold_edge - 2n
let t_read = hold_edge + 400n

let autozero_v = -9
let held_v = -9
meas tran autozero_v find held at=$&t_track
meas tran held_v find held at=$&t_read
if autozero_v = -9 or held_v = -9
  echo "Error: the held output was not read"
  let failed = 1
end
let phi2_delay_ns = (phi2_edge - hold_edge)/1n
print autozero_v held_v phi2_delay_ns

if failed
  quit 1
end
.endc
.end
