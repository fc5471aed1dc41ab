* ----------------------------------------------------------------------
* lshift.spice  vcore to vdda level shifter, low without vcore
* ----------------------------------------------------------------------
.subckt lshift in out vcore vdda vss

* input buffer on vcore
xi1p  inb    in   vcore  vcore  sg13_lv_pmos  w=2u  l=0.13u  ng=1   $ drives the xn2 gate
xi1n  inb    in   vss    vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1
xi2p  inbuf  inb  vcore  vcore  sg13_lv_pmos  w=4u  l=0.13u  ng=1   $ drives the xn1 gate
xi2n  inbuf  inb  vss    vss    sg13_lv_nmos  w=2u  l=0.13u  ng=1

* ======================================================================
* Latch
* ======================================================================
* The pull-downs see only vcore at their gates and must overpower a
* fully-on PMOS, hence the 16 to 1 strength ratio.
xn1  xb  inbuf  vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2   $ wins against xp1 at 1.08 V, ss_cold
xn2  x   inb    vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=2   $ matched to xn1
xp1  xb  x      vdda  vdda  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1   $ weak
xp2  x   xb     vdda  vdda  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1   $ weak
xn3  x   det    vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ sets the latch low without vcore

* ======================================================================
* vcore detector
* ======================================================================
* Node d is pulled low by vcore. Without vcore it is held high by the
* off-state leakage of xd2, by the keeper xd3 and, on a vdda ramp, by
* the coupling of xd4. With vcore up, d is low and only leakage flows.
xd1   d     vcore  vss       vss   sg13_hv_nmos  w=1u    l=1u     ng=1   $ beats the keeper from vcore 0.8 V
xd2   d     vdda   vdda      vdda  sg13_hv_pmos  w=4u    l=0.45u  ng=1   $ off, leaks more than xd1 when vcore is 0
xd3   d     detb   vdda      vdda  sg13_hv_pmos  w=0.3u  l=20u    ng=1   $ 1.5 uA keeper, off once d is low
xd4   vdda  d      cap_cmim                      w=5u    l=5u            $ 37 fF, pulls d up on a ramp
xd5p  detb  d      vdda      vdda  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1
xd5n  detb  d      vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xd6p  det   detb   vdda      vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xd6n  det   detb   vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* ======================================================================
* Output
* ======================================================================
* out = not (xb or det)
xo1  ox   xb   vdda  vdda  sg13_hv_pmos  w=4u  l=0.45u  ng=2   $ rises within 1 ns into 50 fF
xo2  out  det  ox    vdda  sg13_hv_pmos  w=4u  l=0.45u  ng=2   $ series with xo1
xo3  out  xb   vss   vss   sg13_hv_nmos  w=2u  l=0.45u  ng=1
xo4  out  det  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
.ends lshift
