* gain-stage and vcm buffer loop margins on the channel's cells
* ----------------------------------------------------------------------
* loop.sp  differential, common-mode and vcm buffer loop margins
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
vdda     vdda      0  {vdd}
vcore    vcore     0  {vcore}
.param   gate_floor = 0.2

* bias cell, enabled
ven      en_src    0  {vdd}
ren      en_src    en        1k
xbias    en  ib  bias_ok  vcm  vwell  vdda  0  bias

* T-switches, drivers, Cs and Cf
xcore    ks  sw  hp  hn  xp  xn  outp  outn  phi1  phi1c  en  vdrv_p  vdrv_n  vdda  vcore  0  core

* hold-node switches
xrefp    hp  phi2  vdrv_p  0  refsw
xrefn    hn  phi2  vdrv_n  0  refsw

* autozero switches, each top plate to its own feedback output
xazp     xp  outp  phi1e_b  vwell  azsw
xazn     xn  outn  phi1e_b  vwell  azsw

* amplifier and common-mode feedback, with the loop breaks between them
xota     inp  inn  outp  outn  cmc_ota  vbcm  ib  vdda  0  ota
xcmfb    outp  outn  cmc_fb  vbcm  vcm  vwell  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  0  cmfb

* next stage and phase-line wires
cloadp   outp      0  1p
cloadn   outn      0  1p
cwphi1e  phi1e_b   0  30f
cwphi1   phi1      0  30f
cwphi1c  phi1c     0  30f
cwphi2   phi2      0  30f

* ======================================================================
* Stimulus
* ======================================================================
* inputs at zero through the Kelvin and switch-node traces
vks      ks_src    0  0
vsw      sw_src    0  0
rks      ks_src    ks        0.5
rsw      sw_src    sw        0.5

* Static phases through 1 kohm, az = 0 for the hold and 1 for the autozero.
* The low level of the PMOS gates is the phase generator's floor.
.param   az = 0
vphi1    phi1_src    0  {az*vdd}
vphi1c   phi1c_src   0  {(1 - az)*vdd}
vphi1eb  phi1eb_src  0  {az > 0.5 ? gate_floor : vdd}
vphi1b   phi1b_src   0  {az > 0.5 ? gate_floor : vdd}
vphi2    phi2_src    0  {(1 - az)*vdd}
vphi2b   phi2b_src   0  {az > 0.5 ? vdd : gate_floor}
vpre     pre_src     0  0
vpreb    preb_src    0  {vdd}
rphi1    phi1_src    phi1     1k
rphi1c   phi1c_src   phi1c    1k
rphi1eb  phi1eb_src  phi1e_b  1k
rphi1b   phi1b_src   phi1_b   1k
rphi2    phi2_src    phi2     1k
rphi2b   phi2b_src   phi2_b   1k
rpre     pre_src     pre      1k
rpreb    preb_src    pre_b    1k

* differential break at the OTA inputs, Tian's voltage and current probes
vprp     xp      inn      dc 0  ac 0
vprn     xn      inp      dc 0  ac 0 180
iprp     0       inn      dc 0  ac 0
iprn     0       inp      dc 0  ac 0 180

* common-mode break between the CMFB and the OTA sinks
vprc     cmc_fb  cmc_ota  dc 0  ac 0
iprc     0       cmc_ota  dc 0  ac 0

* vcm buffer, driven at its input
iref     0       xbias.vref  dc 0  ac 0

* DC paths
* The top plates and the CMFB only hold charge, so their DC point is the
* clocked steady state: top plates at their outputs, outputs at vcm, and
* cmc at vbcm. Inductors of 1 TH set it and are open at every frequency
* analysed.
ldcp     xp      outp     1e12
ldcn     xn      outn     1e12
ldcop    outp    vcm      1e12
ldcon    outn    vcm      1e12
ldcc     cmc_fb  vbcm     1e12

* The enable stretches of the drivers carry only leakage, so every node gets
* 1 Tohm to ground as well, or the operating point at ss_cold was not found.
.option rshunt=1e12

* Start the solver from these levels, because its transient fallback leaves
* the 1 TH paths open and settled the top plates and outputs at the wrong
* levels at ss_cold.
.nodeset v(vcm)=1.5 v(vwell)=2.2 v(outp)=1.5 v(outn)=1.5 v(xp)=1.5 v(xn)=1.5
.nodeset v(xbias.vlocal)={vdd - 0.9} v(bias_ok)={vdd - 0.9} v(xbias.z)={vdd - 0.9} v(xbias.zen)=0 v(xbias.y)=0.1
.nodeset v(xbias.n1)=0.9 v(xbias.ngb)=1.95 v(xbias.pgb)={vdd - 1.3} v(xbias.d2)={vdd - 1.2} v(xbias.da)={vdd - 1.9}
.nodeset v(xbias.a)=0.8 v(xbias.b)=0.8 v(xbias.c)=0.75 v(xbias.vref)=1.5 v(xbias.p5)=1.52 v(xbias.tail)=0.6
.nodeset v(xota.foldp)={vdd - 0.3} v(xota.foldn)={vdd - 0.3} v(xota.tail)=0.63 v(xota.vbn)=0.95 v(xota.vbnc)=1.2
.nodeset v(xota.vbpc)={vdd - 1.3} v(xota.sinkp)=0.33 v(xota.sinkn)=0.33 v(vbcm)=0.96 v(vdrv_p)={vdd - 0.72} v(vdrv_n)={vdd - 0.72}
.nodeset v(ib)={vdd - 1.05} v(xota.rep)=0.33 v(xota.pdn)=0.01 v(xota.rest)=0.25 v(xcmfb.ap)=1.5 v(xcmfb.an)=1.5 v(xcmfb.bp)=0.96 v(xcmfb.bn)=0.96 v(hp)=0 v(hn)=0 v(cmc_fb)=0.96 v(cmc_ota)=0.96

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0

* Each loop takes a voltage and a current injection (Tian's method), which
* give T = (Tv*Ti - 1)/(Tv + Ti + 2).
foreach configuration 0 1
  if $configuration = 1
    alterparam az = 1
    reset
  end

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
* The OTA's common-mode error current flows into vcm through the DC paths.
* Above 2 uA the operating point would not be the clocked one, and with the
* DC paths open (a transient fallback) the outputs leave vcm.
  op
  let cm_error_ua = (abs(i(ldcop)) + abs(i(ldcon)))/1u
  let path_error = abs(v(outp) - v(vcm)) + abs(v(outn) - v(vcm)) + abs(v(xp) - v(outp)) + abs(v(xn) - v(outn))
  if v(bias_ok) < 1.5 or abs(v(vcm) - 1.5) > 0.1 or cm_error_ua > 2 or path_error > 1m
    echo "Error: configuration $configuration, operating point is not the biased channel"
    let failed = 1
  end

* ----------------------------------------------------------------------
* Differential loop
* ----------------------------------------------------------------------
  alter vprp acmag = 1
  alter vprn acmag = 1
  ac dec 20 10 10g
  let vret = v(xp) - v(xn)
  let vfwd = v(inn) - v(inp)
  set pv = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0

  alter iprp acmag = 1
  alter iprn acmag = 1
  ac dec 20 10 10g
  alter iprp acmag = 0
  alter iprn acmag = 0

  let idiff = i(vprp) - i(vprn)
  let tv    = -{$pv}.vret/{$pv}.vfwd
  let ti    = -idiff/(2 + idiff)
  let t     = (tv*ti - 1)/(tv + ti + 2)
  let tm    = mag(t)
  let tph   = 180/pi*cph(t)

  if tm[0] < 10 or abs(tph[0]) > 45
    echo "Error: configuration $configuration, differential loop is not negative feedback at low frequency"
    let failed = 1
  end
  let phase_margin_deg = -1e6
  let k = 0
  while k < length(tm) - 1
    if phase_margin_deg < -1e5 and tm[k] >= 1 and tm[k+1] < 1
      let share = ln(tm[k])/(ln(tm[k]) - ln(tm[k+1]))
      let phase_margin_deg = 180 + tph[k] + share*(tph[k+1] - tph[k])
    end
    let k = k + 1
  end
  if phase_margin_deg < -1e5
    echo "Error: configuration $configuration, differential loop has no unity-gain crossing"
    let failed = 1
  end
  print phase_margin_deg

* ----------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------
  alter vprc acmag = 1
  ac dec 20 10 10g
  let vret = v(cmc_fb)
  let vfwd = v(cmc_ota)
  set pv = $curplot
  alter vprc acmag = 0

  alter iprc acmag = 1
  ac dec 20 10 10g
  alter iprc acmag = 0

  let tv  = -{$pv}.vret/{$pv}.vfwd
  let ti  = -i(vprc)/(1 + i(vprc))
  let t   = (tv*ti - 1)/(tv + ti + 2)
  let tm  = mag(t)
  let tph = 180/pi*cph(t)

  if tm[0] < 10 or abs(tph[0]) > 45
    echo "Error: configuration $configuration, common-mode loop is not negative feedback at low frequency"
    let failed = 1
  end
  let cm_phase_margin_deg = -1e6
  let k = 0
  while k < length(tm) - 1
    if cm_phase_margin_deg < -1e5 and tm[k] >= 1 and tm[k+1] < 1
      let share = ln(tm[k])/(ln(tm[k]) - ln(tm[k+1]))
      let cm_phase_margin_deg = 180 + tph[k] + share*(tph[k+1] - tph[k])
    end
    let k = k + 1
  end
  if cm_phase_margin_deg < -1e5
    echo "Error: configuration $configuration, common-mode loop has no unity-gain crossing"
    let failed = 1
  end
  print cm_phase_margin_deg

* ----------------------------------------------------------------------
* vcm buffer
* ----------------------------------------------------------------------
* The buffer is a follower with its output on its own input gate, so with
* the closed-loop response H from vref to vcm the loop gain is H/(1 - H).
  alter iref acmag = 1
  ac dec 20 10 10g
  alter iref acmag = 0
  let h   = v(vcm)/v(xbias.vref)
  let t   = h/(1 - h)
  let tm  = mag(t)
  let tph = 180/pi*cph(t)

  if tm[0] < 10 or abs(tph[0]) > 45
    echo "Error: configuration $configuration, vcm buffer loop is not negative feedback at low frequency"
    let failed = 1
  end
  let vcm_phase_margin_deg = -1e6
  let k = 0
  while k < length(tm) - 1
    if vcm_phase_margin_deg < -1e5 and tm[k] >= 1 and tm[k+1] < 1
      let share = ln(tm[k])/(ln(tm[k]) - ln(tm[k+1]))
      let vcm_phase_margin_deg = 180 + tph[k] + share*(tph[k+1] - tph[k])
    end
    let k = k + 1
  end
  if vcm_phase_margin_deg < -1e5
    echo "Error: configuration $configuration, vcm buffer loop has no unity-gain crossing"
    let failed = 1
  end
  print vcm_phase_margin_deg
end

if failed
  quit 1
end
.endc
.end
