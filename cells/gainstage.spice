* ----------------------------------------------------------------------
* gainstage.spice  gain-of-six switched-capacitor stage
* ----------------------------------------------------------------------
.subckt gainstage hp hn outp outn phi1e_b phi1 phi1_b phi2 phi2_b pre pre_b ib vcm vdda vss

* sampling and feedback capacitors
* The ks side (hp, xp) feeds back from outp, so outp - outn = 6 (ks - sw).
xhold  hp  xp    hn  xn    holdcap
xfb    xp  outp  xn  outn  fbcap

* autozero switches
xazp   xp  outp  phi1e_b  vdda  azsw
xazn   xn  outn  phi1e_b  vdda  azsw

* amplifier and common-mode loop
xota   xn  xp  outp  outn  cmc  vbcm  ib  vdda  vss  ota
xcmfb  outp  outn  cmc  vbcm  vcm  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  vss  cmfb

.ends gainstage
