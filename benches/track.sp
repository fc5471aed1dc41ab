* ----------------------------------------------------------------------
* track.sp  T-switch time constant and vdrv of the core
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/refsw.spice

vdda    vdda   0  {vdd}
vcore   vcore  0  {vcore}
xdut    ks sw hp hn xp xn outp outn phi1 phi1c en vdrv_p vdrv_n vdda vcore 0  core
xrefp   hp  phi2  vdrv_p  0  refsw
xrefn   hn  phi2  vdrv_n  0  refsw

* Top plates held at the amplifier's input level, so hp charges Cs alone.
vxp     xp    0  1.1
vxn     xn    0  1.1
voutp   outp_src  0  1.5
voutn   outn_src  0  1.5
routp   outp_src  outp  1k
routn   outn_src  outn  1k

* ======================================================================
* Stimulus
* ======================================================================
* Phases through 200 ohm with 2 ns edges, in the channel's order: phi2
* falls at 15 ns, phi1c at 20 ns, phi1 rises at 25 ns. ks steps by the full
* scale of 150 mV at 60 ns through 1 ohm. The hold starts at 160 ns, and en
* falls at 200 ns for the power-down.
vphi2   phi2_src   0  pwl(0 {vdd}  15n {vdd}  17n 0)
vphi1c  phi1c_src  0  pwl(0 {vdd}  20n {vdd}  22n 0  163n 0  165n {vdd})
vphi1   phi1_src   0  pwl(0 0  25n 0  27n {vdd}  160n {vdd}  162n 0)
ven     en_src     0  pwl(0 {vdd}  200n {vdd}  202n 0)
rphi2   phi2_src   phi2   200
rphi1c  phi1c_src  phi1c  200
rphi1   phi1_src   phi1   200
ren     en_src     en     200
vks     ks_src  0  pwl(0 0  60n 0  62n 0.15)
rks     ks_src  ks  1
vsw     sw_src  0  0
rsw     sw_src  sw  1

.option rshunt=1e12

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
save vdda ks hp phi1 phi1c phi2 en vdrv_p vdrv_n
tran 0.05n 400n

* Measurements are vector operations on an evenly sampled copy of the run,
* so that nothing is printed but the figures.
linearize vdda ks hp phi1 phi1c phi2 en vdrv_p vdrv_n
let step = time[1] - time[0]
let track = (time ge 40n) and (time le 155n)
let settled = (time ge 140n) and (time le 155n)
let enabled = (time ge 1n) and (time le 199n)
let disabled = (time ge 300n) and (time le 400n)
let failed = 0

* stimulus reached: phases at their track levels, input stepped, power-down
let high = 0.9*v(vdda)[0]
let phi1_low = vecmin(v(phi1)*track + (1 - track)*1e3)
let phi1c_high = vecmax(v(phi1c)*track - (1 - track)*1e3)
let phi2_high = vecmax(v(phi2)*track - (1 - track)*1e3)
let en_on = vecmin(v(en)*enabled + (1 - enabled)*1e3)
let en_off = vecmax(v(en)*disabled - (1 - disabled)*1e3)
let ks_end = mean(v(ks)*settled)/mean(settled)
if phi1_low lt high or phi1c_high gt 0.1 or phi2_high gt 0.1 or en_on lt high or en_off gt 0.1
  echo "Error: the phases did not reach the track or the power-down"
  let failed = 1
end
if abs(ks_end - 0.15) gt 1.5m
  echo "Error: ks did not reach the full-scale step"
  let failed = 1
end

* Time constant from the exponential tail, between 10% and 1% of hp's own
* step, each crossing interpolated between two samples. The settled error
* against ks is a figure of its own.
let hp_start = mean(v(hp)*(time ge 50n)*(time le 59n))/mean((time ge 50n)*(time le 59n))
let hp_end = mean(v(hp)*settled)/mean(settled)
let level = hp_start + 0.9*(hp_end - hp_start)
let hit = (v(hp) ge level) and (time ge 60n)
let t_hit = vecmin(time + (1 - hit))
let v_hit = vecmax(v(hp)*(time eq t_hit))
let v_before = vecmax(v(hp)*(abs(time - t_hit + step) lt step/10))
let t_10 = t_hit - step*(v_hit - level)/(v_hit - v_before)
let level = hp_start + 0.99*(hp_end - hp_start)
let hit = (v(hp) ge level) and (time ge 60n)
let t_hit = vecmin(time + (1 - hit))
let v_hit = vecmax(v(hp)*(time eq t_hit))
let v_before = vecmax(v(hp)*(abs(time - t_hit + step) lt step/10))
let t_1 = t_hit - step*(v_hit - level)/(v_hit - v_before)
if hp_end - hp_start lt 10m or t_10 lt 62n or t_1 gt 155n or t_1 le t_10
  echo "Error: hp did not settle in the track"
  let failed = 1
end

if failed
  quit 1
end

* ======================================================================
* Figures
* ======================================================================
* Each vdrv figure is the worse of the two rails at every instant.
let rail_high = (v(vdrv_p) + v(vdrv_n) + abs(v(vdrv_p) - v(vdrv_n)))/2
let rail_low = (v(vdrv_p) + v(vdrv_n) - abs(v(vdrv_p) - v(vdrv_n)))/2
let tau_ns = (t_1 - t_10)/ln(10)/1n
let error_uv = abs(ks_end - hp_end)/1u
let vdrv_max_v = vecmax(rail_high*enabled - (1 - enabled)*1e3)
let vdrv_min_v = vecmin(rail_low*enabled + (1 - enabled)*1e3)
let vdrv_off_v = vecmax(rail_high*disabled - (1 - disabled)*1e3)
print tau_ns error_uv vdrv_max_v vdrv_min_v vdrv_off_v
.endc

.end
