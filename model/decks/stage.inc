* ----------------------------------------------------------------------
* stage.inc  gain stage of one channel for the block decks
* ----------------------------------------------------------------------

* supplies and bias, enabled
vdda     vdda      0  {vdd}
vcore    vcore     0  {vcore}
ren      vdda      en        1k
xbias    en  ib  bias_ok  vcm  vwell  vdda  0  bias

* T-switches, drivers, Cs and Cf, and the hold-node switches
xcore    ks  sw  hp  hn  xp  xn  outp  outn  phi1  phi1c  en  vdrv_p  vdrv_n  vdda  vcore  0  core
xrefp    hp  phi2  vdrv_p  0  refsw
xrefn    hn  phi2  vdrv_n  0  refsw

* autozero switches, each behind a current probe
vazp     outp  outp_az  0
vazn     outn  outn_az  0
xazp     xp  outp_az  phi1e_b  vwell  azsw
xazn     xn  outn_az  phi1e_b  vwell  azsw

* amplifier behind a probe source at each gate
* gate_step steps the gates apart at 20 ns, as a hold edge steps the top plates.
.param   gate_step = 0
vprp     xp  inn  dc 0  ac 0  pwl(0 0  20n 0  21n {gate_step/2})
vprn     xn  inp  dc 0  ac 0  pwl(0 0  20n 0  21n {-gate_step/2})
xota     inp  inn  outp  outn  cmc  vbcm  ib  vdda  0  ota
xcmfb    outp  outn  cmc  vbcm  vcm  vwell  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  0  cmfb

* next stage and phase-line wires, as in the channel
cloadp   outp      0  1p
cloadn   outn      0  1p
cwphi1e  phi1e_b   0  30f
cwphi1   phi1      0  30f
cwphi1c  phi1c     0  30f
cwphi2   phi2      0  30f

* inputs through the Kelvin and switch-node traces
.param   ks_level = 0  sw_level = 0
vks      ks_src  0  dc {ks_level}  ac 0
vsw      sw_src  0  {sw_level}
rks      ks_src  ks  0.5
rsw      sw_src  sw  0.5

* DC paths
* The top plates and the CMFB only hold charge, so their DC point is the
* clocked steady state: top plates at their outputs, outputs at vcm, and
* cmc at vbcm. Inductors of 1 TH set it and are open over every band and
* transient that the decks analyse.
ldcp     xp    outp  1e12
ldcn     xn    outn  1e12
ldcop    outp  vcm   1e12
ldcon    outn  vcm   1e12
ldcc     cmc   vbcm  1e12

* The enable stretches of the drivers carry only leakage, so every node gets
* 1 Tohm to ground as well.
.option rshunt=1e12

* Start the solver from these levels, because its transient fallback leaves
* the 1 TH paths open and settles the top plates and outputs at the wrong
* levels.
.nodeset v(vcm)=1.5 v(vwell)=2.2 v(outp)=1.5 v(outn)=1.5 v(xp)=1.5 v(xn)=1.5
.nodeset v(xbias.vlocal)={vdd - 0.9} v(bias_ok)={vdd - 0.9} v(xbias.z)={vdd - 0.9} v(xbias.zen)=0 v(xbias.y)=0.1
.nodeset v(xbias.n1)=0.9 v(xbias.ngb)=1.95 v(xbias.pgb)={vdd - 1.3} v(xbias.d2)={vdd - 1.2} v(xbias.da)={vdd - 1.9}
.nodeset v(xbias.a)=0.8 v(xbias.b)=0.8 v(xbias.c)=0.75 v(xbias.vref)=1.5 v(xbias.p5)=1.52 v(xbias.tail)=0.6
.nodeset v(xota.foldp)={vdd - 0.3} v(xota.foldn)={vdd - 0.3} v(xota.tail)=0.63 v(xota.vbn)=0.95 v(xota.vbnc)=1.2
.nodeset v(xota.vbpc)={vdd - 1.3} v(xota.sinkp)=0.33 v(xota.sinkn)=0.33 v(vbcm)=0.96 v(vdrv_p)={vdd - 0.72} v(vdrv_n)={vdd - 0.72}
.nodeset v(ib)={vdd - 1.05} v(xota.rep)=0.33 v(xota.pdn)=0.01 v(xota.rest)=0.25 v(xcmfb.ap)=1.5 v(xcmfb.an)=1.5 v(xcmfb.bp)=0.96 v(xcmfb.bn)=0.96 v(hp)=0 v(hn)=0 v(cmc)=0.96
