* ----------------------------------------------------------------------
* core.spice  drawn core: T-switches, drivers and hold capacitors
* ----------------------------------------------------------------------
.subckt core ks sw hp hn xp xn outp outn phi1 phi1c en vdrv_p vdrv_n vdda vcore vss

* drivers, one vdrv rail each
xdrvp  phi1  phi1c  en  outer_p  inner_p  clamp_p  vdrv_p  vdda  vcore  vss  tdrive
xdrvn  phi1  phi1c  en  outer_n  inner_n  clamp_n  vdrv_n  vdda  vcore  vss  tdrive

* T-switches
xtsp   ks  hp  outer_p  inner_p  clamp_p  vss  tswitch
xtsn   sw  hn  outer_n  inner_n  clamp_n  vss  tswitch

* hold and feedback capacitors
xcap   hp  xp  hn  xn  outp  outn  holdcap

.ends core
