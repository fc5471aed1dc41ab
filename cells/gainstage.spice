* ----------------------------------------------------------------------
* gainstage.spice  autozeroed amplifier of the gain-of-six stage
* ----------------------------------------------------------------------
.subckt gainstage xp xn outp outn phi1e_b phi1 phi1_b phi2 phi2_b pre pre_b ib vcm vwell vdda vss

* autozero switches
* The ks side (xp) is tied to outp, as its feedback capacitor is, so
* outp - outn = 6 (ks - sw).
xazp   xp  outp  phi1e_b  vwell  azsw
xazn   xn  outn  phi1e_b  vwell  azsw

* amplifier and common-mode loop
xota   xn  xp  outp  outn  cmc  vbcm  ib  vdda  vss  ota
xcmfb  outp  outn  cmc  vbcm  vcm  vwell  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  vss  cmfb

.ends gainstage
