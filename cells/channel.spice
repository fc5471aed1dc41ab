* ----------------------------------------------------------------------
* channel.spice  sense channel analog top, sequencer outside
* ----------------------------------------------------------------------
.subckt channel ks sw outp outn clk_gated bias_en run bias_ok vdda vcore vss

* core-to-analog level shifters
xlsclk  clk_gated  clk_h  vcore  vdda  vss  lshift
xlsen   bias_en    en_h   vcore  vdda  vss  lshift
xlsrun  run        run_h  vcore  vdda  vss  lshift

* bias and its ready flag
xbias   en_h  ib  bias_ok_h  vcm  vwell  vdda  vss  bias
xdsok   bias_ok_h  bias_ok  vcore  vdda  vss  dshift

* phases
xphase  clk_h  run_h  en_h  phi1e_b  phi1  phi1_b  phi1c  phi2  phi2_b  pre  pre_b  vdda  vss  phasegen

* T-switches, drivers and capacitors
xcore   ks  sw  hp  hn  xp  xn  outp  outn  phi1  phi1c  en_h  vdrv_p  vdrv_n  vdda  vcore  vss  core

* hold-node switches
xrefp   hp  phi2  vdrv_p  vss  refsw
xrefn   hn  phi2  vdrv_n  vss  refsw

* amplifier
xgain   xp  xn  outp  outn  phi1e_b  phi1  phi1_b  phi2  phi2_b  pre  pre_b  ib  vcm  vwell  vdda  vss  gainstage

* wire estimates
* Phase lines cross the macro, about 300 um of Metal2 each, until the top is drawn.
cwphi1e  phi1e_b  0  30f
cwphi1   phi1     0  30f
cwphi1c  phi1c    0  30f
cwphi2   phi2     0  30f

.ends channel
