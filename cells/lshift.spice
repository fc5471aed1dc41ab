* ----------------------------------------------------------------------
* lshift.spice  vcore to vdda level shifter, low without vcore
* ----------------------------------------------------------------------
.subckt lshift in out vcore vdda vss

* ======================================================================
* Local rail
* ======================================================================
* Every gate of the shifter runs from vlocal, so a node kicked past its
* rail at an edge stays within 3.6 V of the other rail. No bleed is
* needed, since leakage alone holds vlocal 0.3 V below vdda at ff_hot.
* The output therefore swings from vss to vlocal, which is 0.3 to 0.8 V
* below vdda, and the gates it drives must run from a similar rail.
xrail   vlocal  vlocal  vdda      vdda  sg13_hv_pmos  w=1u   l=1u  ng=1   $ 0.3 V drop at 1 nA, ff_hot
xdecap  vlocal  vss     cap_cmim                      w=36u  l=36u         $ 2 pF, 0.1 V droop per edge into 50 fF

* ======================================================================
* Input drive on vcore
* ======================================================================
* Each pull-down gate rises fast and falls slowly, so the new side of the
* latch is pulled down before the old side is let go. A released latch
* node is then already rising and is never kicked below vss.
xa1p  set_b  in     vcore  vcore  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xa1n  set_b  in     vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xa2p  set    set_b  vcore  vcore  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ rise in 0.1 ns into the xn1 gate, no faster
xa2n  set    set_b  vss    vss    sg13_lv_nmos  w=0.15u l=0.13u  ng=1   $ weak, for the slow fall
xb1p  reset  in     vcore  vcore  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1   $ rise in 0.1 ns into the xn2 gate
xb1n  reset  in     vss    vss    sg13_lv_nmos  w=0.15u l=0.13u  ng=1   $ weak, for the slow fall

* ======================================================================
* Latch
* ======================================================================
* The pull-downs see only vcore at their gates and must overpower a
* fully-on PMOS, hence the 16 to 1 strength ratio.
xn1  xb  set    vss     vss     sg13_hv_nmos  w=8u    l=0.45u  ng=2   $ wins against xp1 at 1.08 V, ss_cold
xn2  x   reset  vss     vss     sg13_hv_nmos  w=8u    l=0.45u  ng=2   $ matched to xn1
xp1  xb  x      vlocal  vlocal  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1   $ weak
xp2  x   xb     vlocal  vlocal  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1   $ weak
xn3  x   det    vss     vss     sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ sets the latch low without vcore

* The fast gate edges of xn1 and xn2 kick the high latch node above vlocal
* before the pull-down conducts. These caps keep the kick below 0.15 V.
xcx   x   vss  cap_cmim  w=3u  l=3u   $ 15 fF
xcxb  xb  vss  cap_cmim  w=3u  l=3u   $ 15 fF

* ======================================================================
* vcore detector
* ======================================================================
* Node d is pulled low by vcore. Without vcore it is held high by the
* off-state leakage of xd2, by the keeper xd3 and, on a vdda ramp, by
* the coupling of xd4. With vcore up, d is low and only leakage flows.
* The pull-ups hang from vlocal too, because d sits at vss and is kicked
* through the inverter chain at every output edge.
xd1   d       vcore   vss       vss     sg13_hv_nmos  w=1u    l=1u     ng=1   $ beats the keeper from vcore 0.8 V
xd2   d       vlocal  vlocal    vlocal  sg13_hv_pmos  w=4u    l=0.45u  ng=1   $ off, leaks more than xd1 when vcore is 0
xd3   d       detb    vlocal    vlocal  sg13_hv_pmos  w=0.3u  l=20u    ng=1   $ 1.5 uA keeper, off once d is low
xd4   vlocal  d       cap_cmim                        w=5u    l=5u            $ 37 fF, pulls d up on a ramp
xd5p  detb    d       vlocal    vlocal  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1
xd5n  detb    d       vss       vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd6p  det     detb    vlocal    vlocal  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xd6n  det     detb    vss       vss     sg13_hv_nmos  w=2u    l=0.45u  ng=1   $ holds det against the xo4 kick

* ======================================================================
* Output
* ======================================================================
* out = not (xb or det). The static det input sits next to the rail, so
* the inner node is driven whenever vcore is present.
xo1  ox   det  vlocal  vlocal  sg13_hv_pmos  w=4u  l=0.45u  ng=2   $ series with xo2
xo2  out  xb   ox      vlocal  sg13_hv_pmos  w=4u  l=0.45u  ng=2   $ rises in about 1 ns into 50 fF at ss_cold
xo3  out  xb   vss     vss     sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ small, its channel charge pulls out below vss as it turns off
xo4  out  det  vss     vss     sg13_hv_nmos  w=1u  l=0.45u  ng=1
.ends lshift
