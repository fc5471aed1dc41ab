* ----------------------------------------------------------------------
* bias.spice  constant-gm bias, vcm reference, start-up, bias_ok
* ----------------------------------------------------------------------
.subckt bias en ib bias_ok vcm vdda vss

* enable, minimum-size logic
xeninvp  enb  en  vdda  vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xeninvn  enb  en  vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* ======================================================================
* Constant-gm core
* ======================================================================
* beta multiplier, K = 4
xm1  n1  n1   vss   vss   sg13_hv_nmos  w=5u   l=2u   ng=4    $ reference device, four 1.25 um unit fingers
xm2  d2  n1   s2    vss   sg13_hv_nmos  w=20u  l=2u   ng=16   $ 16 unit fingers
xr2  s2  vss  vss   rppd                w=1u   l=50u          $ 13 kohm sets gm of xm1 to 66 uS and 10 uA at tt
xm3  d2  d2   vdda  vdda  sg13_hv_pmos  w=4u   l=2u   ng=1    $ Vsg 1.25 V leaves xm2 saturated at 3.0 V
xm4  n1  d2   vdda  vdda  sg13_hv_pmos  w=4u   l=2u   ng=1    $ matched to xm3

* reference current to the OTA
xmib  ib  n1  vss  vss  sg13_hv_nmos  w=5u  l=2u  ng=4   $ copy of xm1, 10 uA at tt

* power-down
xoff1  d2  en   vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1   $ switch
xoff2  n1  enb  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch

* ======================================================================
* Bandgap reference for vcm
* ======================================================================
* self-biased loop forces a and b equal
xmb1  ngb   ngb  a     vss   sg13_hv_nmos  w=20u  l=8u  ng=4   $ long, to hold the a-b offset over vdda
xmb2  pgb   ngb  b     vss   sg13_hv_nmos  w=20u  l=8u  ng=4   $ matched to xmb1
xmb3  ngb   pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ long, for supply rejection
xmb4  pgb   pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ matched to xmb3
xmb5  vref  pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ output copy into xr4a and xr4b

* pnp pair, 1 to 8
xq1   vss  vss  a  pnpMPA
xq2a  vss  vss  c  pnpMPA
xq2b  vss  vss  c  pnpMPA
xq2c  vss  vss  c  pnpMPA
xq2d  vss  vss  c  pnpMPA
xq2e  vss  vss  c  pnpMPA
xq2f  vss  vss  c  pnpMPA
xq2g  vss  vss  c  pnpMPA
xq2h  vss  vss  c  pnpMPA

* The ctat resistor on b is 5 % shorter than the one on a. This breaks the
* state in which both pnp are off and the loop gain is one, so the loop
* climbs to its operating point from any small current.
xrb1  b     c     vss  rppd  w=1u    l=104u   $ 27 kohm, 2 uA ptat
xr3a  a     vss   vss  rppd  w=0.5u  l=462u   $ 240 kohm, ctat part sized for zero tc
xr3b  b     vss   vss  rppd  w=0.5u  l=439u   $ 5 % below xr3a
xr4a  vref  vtap  vss  rppd  w=0.5u  l=53u    $ tap at 0.9 vref for the vcm check
xr4b  vtap  vss   vss  rppd  w=0.5u  l=477u   $ vref 1.5 V at tt

* The transient solver stalled on xq1 at fast edges elsewhere in the cell
* until these nodes had some capacitance.
xca  a  vss  cap_cmim  w=5u  l=5u   $ about 40 fF
xcb  b  vss  cap_cmim  w=5u  l=5u   $ about 40 fF
xcc  c  vss  cap_cmim  w=5u  l=5u   $ about 40 fF

* power-down
xoff3  pgb  en   vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1   $ switch
xoff4  ngb  enb  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch

* ======================================================================
* vcm buffer
* ======================================================================
* The output side carries three quarters of the tail current, so vcm
* slews up at three times the tail current with no systematic offset.
xmt    tail  n1    vss   vss   sg13_hv_nmos  w=5u   l=2u     ng=4   $ 10 uA at tt, vcm slews 3 V/us into 10 pF
xma    da    vref  tail  vss   sg13_hv_nmos  w=5u   l=1u     ng=1   $ one unit
xmb    vcm   vcm   tail  vss   sg13_hv_nmos  w=15u  l=1u     ng=3   $ three units
xmpa   da    da    vdda  vdda  sg13_hv_pmos  w=4u   l=4u     ng=1   $ one unit
xmpb   vcm   da    vdda  vdda  sg13_hv_pmos  w=12u  l=4u     ng=3   $ three units
xoff5  vcm   enb   vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1   $ vcm at vss when off
xoff6  da    en    vdda  vdda  sg13_hv_pmos  w=1u   l=0.45u  ng=1   $ switch

* ======================================================================
* Start-up
* ======================================================================
* Each kick is a long PMOS that stops once its core's flag is set. The
* kick into n1 is kept below the final current, so the reference current
* approaches its final value from below.
xkick1  n1   kb1  vdda  vdda  sg13_hv_pmos  w=0.3u  l=20u  ng=1   $ about 1.5 uA
xkick2  ngb  kb2  vdda  vdda  sg13_hv_pmos  w=0.5u  l=10u  ng=1   $ about 5 uA, the bandgap may overshoot

* started flags, set by a copy of each core current and held by it
xps1     up1   d2    vdda      vdda  sg13_hv_pmos  w=4u    l=2u     ng=1   $ copy of xm3
xsr1     up1   enb   vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ reset
xskeep1  up1   up1b  vss       vss   sg13_hv_nmos  w=0.3u  l=80u    ng=1   $ 1 uA keeper, well below the copy
xleak1   up1   vss   vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ off, pulls up1 low in a dc solution
xcup1    up1   vss   cap_cmim                      w=5u    l=5u            $ holds up1 low on a vdda ramp
xs1p     up1b  up1   vdda      vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xs1n     up1b  up1   vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

xps2     up2   pgb   vdda      vdda  sg13_hv_pmos  w=8u    l=8u     ng=1   $ copy of xmb4
xsr2     up2   enb   vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ reset
xskeep2  up2   up2b  vss       vss   sg13_hv_nmos  w=0.3u  l=80u    ng=1   $ 1 uA keeper, well below the copy
xleak2   up2   vss   vss       vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ off, pulls up2 low in a dc solution
xcup2    up2   vss   cap_cmim                      w=5u    l=5u            $ holds up2 low on a vdda ramp
xs2p     up2b  up2   vdda      vdda  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xs2n     up2b  up2   vss       vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* kick enables, kb = not (en and upb)
xk1p1  kb1  en    vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1
xk1p2  kb1  up1b  vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1
xk1n1  kb1  en    kx1   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
xk1n2  kx1  up1b  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1

xk2p1  kb2  en    vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1
xk2p2  kb2  up2b  vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u  ng=1
xk2n1  kb2  en    kx2   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1
xk2n2  kx2  up2b  vss   vss   sg13_hv_nmos  w=1u  l=0.45u  ng=1

* ======================================================================
* bias_ok
* ======================================================================
* Reference current check. The replica is a quarter of xm2 on four times
* xr2, and y falls once the current passes 92 to 94 % of its final
* value. The margin comes from xmc1 working at a higher drain voltage
* than xm1.
xmc1   y   n1   vss   vss   sg13_hv_nmos  w=1.25u  l=2u     ng=1   $ one unit finger, a quarter of xm1
xmc2   dr  n1   sr    vss   sg13_hv_nmos  w=5u     l=2u     ng=4   $ a quarter of xm2
xrr    sr  vss  vss   rppd                w=1u     l=200u          $ four times xr2
xmc3   dr  dr   vdda  vdda  sg13_hv_pmos  w=4u     l=8u     ng=1   $ long, for a small mirror error
xmc4   y   dr   vdda  vdda  sg13_hv_pmos  w=4u     l=8u     ng=1   $ matched to xmc3
xoff7  dr  en   vdda  vdda  sg13_hv_pmos  w=1u     l=0.45u  ng=1   $ switch
xoff8  y   en   vdda  vdda  sg13_hv_pmos  w=1u     l=0.45u  ng=1   $ y high when off

* hysteresis, y pulled to vss once bias_ok is high
xhy1  y    bias_ok  hy1  vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ switch
xhy2  hy1  n1       vss  vss  sg13_hv_nmos  w=0.3u  l=2u     ng=1   $ about a quarter of the xmc1 current, small to limit the kick into n1

* vcm check. y2 falls once vcm passes vtap, and is held high until the
* bandgap flag is set because both inputs start below threshold.
xcvt    cvt  n1    vss   vss   sg13_hv_nmos  w=1.25u  l=2u     ng=1   $ 2.5 uA tail
xcv1    dv1  vtap  cvt   vss   sg13_hv_nmos  w=2u     l=1u     ng=1   $ pair
xcv2    y2   vcm   cvt   vss   sg13_hv_nmos  w=2u     l=1u     ng=1   $ pair
xcvp1   dv1  dv1   vdda  vdda  sg13_hv_pmos  w=2u     l=2u     ng=1   $ load
xcvp2   y2   dv1   vdda  vdda  sg13_hv_pmos  w=2u     l=2u     ng=1   $ load
xoff9   y2   up2   vdda  vdda  sg13_hv_pmos  w=1u     l=0.45u  ng=1   $ y2 high until the bandgap runs
xoff10  dv1  en    vdda  vdda  sg13_hv_pmos  w=1u     l=0.45u  ng=1   $ switch

* y2 only falls to the tail voltage, so a second stage restores the level
xz1     z   y2   vdda  vdda  sg13_hv_pmos  w=1u     l=1u     ng=1   $ off when y2 is high
xz2     z   n1   vss   vss   sg13_hv_nmos  w=1.25u  l=8u     ng=1   $ about 0.6 uA pull-down
xz3     zb  z    vdda  vdda  sg13_hv_pmos  w=1u     l=0.45u  ng=1
xz4     zb  z    vss   vss   sg13_hv_nmos  w=0.5u   l=0.45u  ng=1
xoff11  z   enb  vss   vss   sg13_hv_nmos  w=0.5u   l=0.45u  ng=1   $ z low when off

* bias_ok = not (y or zb or up1b or enb)
xop1  ox1      y     vdda  vdda  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xop2  ox2      zb    ox1   vdda  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xop3  ox3      up1b  ox2   vdda  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xop4  bias_ok  enb   ox3   vdda  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xon1  bias_ok  y     vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xon2  bias_ok  zb    vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xon3  bias_ok  up1b  vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xon4  bias_ok  enb   vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
.ends bias
