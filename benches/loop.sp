* gain-stage loop stability
* ----------------------------------------------------------------------
* loop.sp  gain-stage differential and common-mode loop margins
* ----------------------------------------------------------------------

* ======================================================================
* Supplies and references
* ======================================================================
* The reference current follows the corner's rail, because the bias block
* gives 0.6x its nominal current at ss_cold (3.0 V) and 1.6x at ff_hot (3.6 V).
.param iref   = {vdd < 3.1 ? 6u : (vdd > 3.5 ? 16u : 10u)}
.param vdrive = {vdd - 0.8}

vdda    vdda   0 dc {vdd}
vvcm    vcm    0 dc 1.5
iref    ib     0 dc {iref}
vdrv    vdrv   0 dc {vdrive}
vks     ks0    0 dc 0
vsw     sw0    0 dc 0
rks     ks0    ks 1
rsw     sw0    sw 1

* static phases, az = 0 for the hold and 1 for the autozero
vaz     az     0 dc 0
bphi1   phi1   0 v = v(vdda)*v(az)
bphi1b  phi1_b 0 v = v(vdda)*(1 - v(az))
bphi2   phi2   0 v = v(vdda)*(1 - v(az))
bphi2b  phi2_b 0 v = v(vdda)*v(az)
bphi1eb phi1eb 0 v = v(vdda)*(1 - v(az))
bser    ser    0 v = v(vdrv)*v(az)
bclamp  clamp  0 v = v(vdrv)*(1 - v(az))
bref    refg   0 v = v(vdrv)*(1 - v(az))
vpre    pre    0 dc 0
vpreb   pre_b  0 dc {vdd}

* ======================================================================
* Amplifier and common-mode feedback
* ======================================================================
xota    inp  inn  outp outn cmcota vbcm ib vdda 0 ota
* SC CMFB as its continuous equivalent, switches of the phase held on
xcmfb   outp outn cmcfb vbcm vcm vdda phi1 phi1_b phi2 phi2_b pre pre_b vdda 0 cmfb

* next-stage load
cloadp  outp 0 1p
cloadn  outn 0 1p

* ======================================================================
* Feedback network
* ======================================================================
* Stand-ins of the same values for holdcap, fbcap, refsw and azsw.

* input T-switches
xtsp    ks   hp   ser ser clamp 0 tswitch
xtsn    sw   hn   ser ser clamp 0 tswitch

* Cs, top plate on the amplifier input
xcsp    xp   hp   cap_cmim w=51.6u  l=51.6u                      $ 4 pF
xcsn    xn   hn   cap_cmim w=51.6u  l=51.6u

* Cf
xcfp    xp   outp cap_cmim w=21.07u l=21.07u                     $ Cs/6
xcfn    xn   outn cap_cmim w=21.07u l=21.07u

* hold nodes to vss
xrfp    hp   refg   0    0    sg13_hv_nmos w=2u l=0.45u ng=1     $ Ron 0.8 to 0.9 kohm
xrfn    hn   refg   0    0    sg13_hv_nmos w=2u l=0.45u ng=1

* autozero, each input to its own feedback output
* Their Ron of 9 kohm puts the Ron*Cs pole near the crossover, which is the
* worst case for the autozero margin.
xazp    xp   phi1eb outp vdda sg13_hv_pmos w=4u l=0.45u ng=1
xazn    xn   phi1eb outn vdda sg13_hv_pmos w=4u l=0.45u ng=1

* ======================================================================
* Loop breaks
* ======================================================================
* Probes of zero volts and zero amps leave the DC point untouched.
vprp    xp    inn    dc 0 ac 0
vprn    xn    inp    dc 0 ac 0 180
iprp    0     inn    dc 0 ac 0
iprn    0     inp    dc 0 ac 0 180
vprc    cmcfb cmcota dc 0 ac 0
iprc    0     cmcota dc 0 ac 0

* The top plates keep their autozeroed charge in the hold, so they are tied
* to their outputs at DC only. The CMFB caps hold vcm - vbcm in steady state,
* which the DC path to cmc reproduces.
ldcp    xp    outp   1e12
ldcn    xn    outn   1e12
bcm     cmdc  0      v = v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)
ldcc    cmdc  cmcfb  1e12

.option method=gear reltol=1e-4

.control
set num_threads=1

* ======================================================================
* Operating point
* ======================================================================
* The supply current includes the 10 uA reference drawn through ib.
op
let ota_current_ua = -i(vdda)*1e6
let out_cm_v       = (v(outp) + v(outn))/2
let cmc_v          = v(cmcota)
let vbcm_v         = v(vbcm)
print ota_current_ua out_cm_v cmc_v vbcm_v

* Each loop takes a voltage and a current injection (Tian's method), which
* give T = (Tv*Ti - 1)/(Tv + Ti + 2).
foreach az 0 1
  alter vaz dc = $az
  if $az = 0
    echo "configuration hold"
  else
    echo "configuration autozero"
  end

* ----------------------------------------------------------------------
* Differential loop
* ----------------------------------------------------------------------
  alter vprp acmag = 1
  alter vprn acmag = 1
  ac dec 20 10 10g
  let vret = v(xp) - v(xn)
  let vfwd = v(inn) - v(inp)
  let gain = (v(outp) - v(outn))/(v(inn) - v(inp))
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
  let am    = mag({$pv}.gain)

  if tm[0] < 10 | abs(tph[0]) > 45
    echo "Error: differential loop is not negative feedback at low frequency"
    quit 1
  end
  let loop_ugf_hz    = -1
  let loop_phase_deg = -1e6
  let ota_ugf_hz     = -1
  meas ac loop_ugf_hz when tm=1 fall=1
  meas ac loop_phase_deg find tph at=loop_ugf_hz
  meas ac ota_ugf_hz when am=1 fall=1
  if loop_ugf_hz < 0 | loop_phase_deg < -1e5 | ota_ugf_hz < 0
    echo "Error: differential loop has no unity-gain crossing"
    quit 1
  end
  let phase_margin_deg = 180 + loop_phase_deg
  print phase_margin_deg
  if $az = 0
    let a0_db        = db(am[0])
    let hold_gbw_mhz = ota_ugf_hz/1e6
    print a0_db hold_gbw_mhz
  end

* ----------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------
  alter vprc acmag = 1
  ac dec 20 10 10g
  let vret = v(cmcfb)
  let vfwd = v(cmcota)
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

  if tm[0] < 10 | abs(tph[0]) > 45
    echo "Error: common-mode loop is not negative feedback at low frequency"
    quit 1
  end
  let cm_ugf_hz    = -1
  let cm_phase_deg = -1e6
  meas ac cm_ugf_hz when tm=1 fall=1
  meas ac cm_phase_deg find tph at=cm_ugf_hz
  if cm_ugf_hz < 0 | cm_phase_deg < -1e5
    echo "Error: common-mode loop has no unity-gain crossing"
    quit 1
  end
  let cm_phase_margin_deg = 180 + cm_phase_deg
  print cm_phase_margin_deg
end
.endc
.end
