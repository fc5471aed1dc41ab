* ----------------------------------------------------------------------
* coupling.sp  sw to top-plate coupling of the core in the hold
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/refsw.spice

vdda    vdda   0  {vdd}
vcore   vcore  0  {vcore}
xdut    ks sw hp hn xp xn outp outn phi1 phi1c en vdrv_p vdrv_n vdda vcore 0  core

* hold-node switches on, as phi2 holds them in the hold
xrefp   hp  phi2  vdrv_p  0  refsw
xrefn   hn  phi2  vdrv_n  0  refsw

* Top plates held at the amplifier's input level, as its virtual ground holds
* them in the hold. The AC current through each source is the coupled charge.
vxp     xp    0  1.1
vxn     xn    0  1.1
voutp   outp_src  0  1.5
voutn   outn_src  0  1.5
routp   outp_src  outp  1k
routn   outn_src  outn  1k

* ======================================================================
* Stimulus
* ======================================================================
* Phases at their hold levels through 200 ohm, as the phase generator's
* outputs. ks at 0 V and sw through 1 ohm, biased at one end of its swing
* with 1 V of AC.
vphi1   phi1_src   0  0
vphi1c  phi1c_src  0  {vdd}
ven     en_src     0  {vdd}
vphi2   phi2_src   0  {vdd}
rphi1   phi1_src   phi1   200
rphi1c  phi1c_src  phi1c  200
ren     en_src     en     200
rphi2   phi2_src   phi2   200
vks     ks_src  0  0
rks     ks_src  ks  1
vsw     sw_src  0  dc 3.6  ac 1
rsw     sw_src  sw  1

.option rshunt=1e12

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0
let worst_xp = -1
let worst_xn = -1

* sw at the top and at the bottom of its swing
foreach level 3.6 -0.6
  alter vsw dc = $level
  op
  let high = 0.9*v(vdda)
  let level_error = abs(v(sw) - $level)
  let hold_phases = v(phi1) lt 0.1 and v(phi1c) gt high and v(phi2) gt high and v(en) gt high
  if level_error gt 0.02 or not hold_phases
    echo "Error: sw at $level V or the phases did not reach the hold"
    let failed = 1
  end

  ac lin 1 100k 100k
  let c_xp = abs(i(vxp))/(2*pi*100k)/1f
  let c_xn = abs(i(vxn))/(2*pi*100k)/1f
  if c_xp gt worst_xp
    let worst_xp = c_xp
  end
  if c_xn gt worst_xn
    let worst_xn = c_xn
  end
end

if worst_xp lt 0 or worst_xn lt 0
  let failed = 1
end
if failed
  echo "Error: a measurement failed"
  quit 1
end

let sw_xp_ff = worst_xp
let sw_xn_ff = worst_xn
print sw_xp_ff sw_xn_ff
.endc

.end
