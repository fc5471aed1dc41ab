* ----------------------------------------------------------------------
* bias.spice  constant-gm bias, vcm reference, start-up, bias_ok
* ----------------------------------------------------------------------
.subckt bias en ib bias_ok vcm vwell vdda vss

* ======================================================================
* Local rail and enable
* ======================================================================
* The logic, the start-up, both checks and the vcm buffer run from vlocal,
* a threshold below vdda, so a node kicked past its rail at an edge stays
* within 3.6 V of the other rail. Its load only flows while enabled.
xrail    vlocal  vlocal  vdda      vdda    sg13_hv_pmos  w=8u    l=0.5u   ng=2   $ 0.9 V drop at 25 uA, ff_hot
xdecap   vlocal  vss     cap_cmim                        w=36u   l=36u           $ 2 pF

* Off-state leakage alone leaves vlocal within 0.1 V of vdda in power-down
* at ff_hot. This off device doubles that leakage there and draws next to
* nothing at the other corners.
xleak    vlocal  vss     vss       vss     sg13_hv_nmos  w=80u   l=0.45u  ng=16  $ off, 2.4 nA at ff_hot

* en dips below vss as it rises and may sit below vlocal once high. It is
* filtered so that enb does not overshoot vlocal, and the input inverter
* trips low.
xren     en      enf     vss       rppd                  w=0.5u  l=200u          $ 100 kohm
xcen     enf     vss     cap_cmim                        w=6u    l=6u            $ 50 fF, 5 ns, light on the shifter
xeninvp  enb     enf     vlocal    vlocal  sg13_hv_pmos  w=0.5u  l=2u     ng=1   $ long, limits crowbar on the slow input
xeninvn  enb     enf     vss       vss     sg13_hv_nmos  w=1u    l=1u     ng=1
xenrp    enr     enb     vlocal    vlocal  sg13_hv_pmos  w=0.5u  l=2u     ng=1   $ long, enb is slow too
xenrn    enr     enb     vss       vss     sg13_hv_nmos  w=0.5u  l=2u     ng=1

* ======================================================================
* Constant-gm core
* ======================================================================
* beta multiplier, K = 4
xm1  n1  n1   vss   vss   sg13_hv_nmos  w=5u   l=2u   ng=4    $ reference device, four 1.25 um unit fingers
xm2  d2  n1   s2    vss   sg13_hv_nmos  w=20u  l=2u   ng=16   $ 16 unit fingers
xr2  s2  r2b  vss   rppd                w=1u   l=49.4u        $ 13 kohm with xoff2 sets gm of xm1 to 66 uS and 10 uA at tt
xm3  d2  d2   vdda  vdda  sg13_hv_pmos  w=4u   l=2u   ng=1    $ Vsg 1.25 V leaves xm2 saturated at 3.0 V
xm4  n1  d2   vdda  vdda  sg13_hv_pmos  w=4u   l=2u   ng=1    $ matched to xm3

* reference current to the OTA
xmib  ib  n1  vss  vss  sg13_hv_nmos  w=5u  l=2u  ng=4   $ copy of xm1, 10 uA at tt

* Power-down opens the loop under xr2, so no current flows and n1 rests on
* the leakage of xm4, 0.1 to 0.3 V above vss. A clamp to vss would put
* xm4 at 3.6 V and let the first coupling at enable take it past.
xoff2  r2b  enr  vss  vss  sg13_hv_nmos  w=10u  l=0.45u  ng=2   $ 60 ohm, 0.5 % of xr2

* ======================================================================
* Bandgap reference for vcm
* ======================================================================
* self-biased loop forces a and b equal
xmb1  ngb   ngb  a     vss   sg13_hv_nmos  w=20u  l=8u  ng=4   $ long, to hold the a-b offset over vdda
xmb2  pgb   ngb  b     vss   sg13_hv_nmos  w=20u  l=8u  ng=4   $ matched to xmb1
xmb3  ngb   pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ long, for supply rejection
xmb4  pgb   pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ matched to xmb3
xmb5  p5    pgb  vdda  vdda  sg13_hv_pmos  w=8u   l=8u  ng=1   $ output copy into xr4a and xr4b

* vref rests at vss and is pulled down at start-up by the buffer and by
* pgb, so the cascode keeps xmb5 clear of it. With its gate on vss it is
* a switch in series, and p5 idles some 0.2 V above vss.
xmb6  vref  vss  p5    p5    sg13_hv_pmos  w=8u   l=2u  ng=1   $ own well
xc5   p5    vss  cap_cmim  w=8u  l=8u                          $ 100 fF, holds p5 up as pgb falls at start-up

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
xca  a  vss  cap_cmim  w=10u  l=10u   $ about 150 fF
xcb  b  vss  cap_cmim  w=10u  l=10u   $ about 150 fF
xcc  c  vss  cap_cmim  w=10u  l=10u   $ about 150 fF

* In power-down the emitters only had their 240 kohm to vss, and the
* power-down operating point of the channel stopped on the pnp currents at
* some corners. They are tied to vss there.
xad  a  enb  vss  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch
xbd  b  enb  vss  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch
xcd  c  enb  vss  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch

* power-down, ngb held on n1 and so clear of vss as well
xoff4  ngb  enb  n1  vss  sg13_hv_nmos  w=1u  l=0.45u  ng=1   $ switch

* ======================================================================
* vcm buffer
* ======================================================================
* The output side carries three quarters of the tail current, so vcm
* slews up at three times the tail current with no systematic offset.
* In power-down vcm is left floating with no path to either rail.
xmt    tail  n1    vss     vss     sg13_hv_nmos  w=5u   l=2u     ng=4   $ 10 uA at tt, vcm slews 3 V/us into 10 pF
xma    da    vref  tail    vss     sg13_hv_nmos  w=5u   l=1u     ng=1   $ one unit
xmb    vcm   vcm   tail    vss     sg13_hv_nmos  w=15u  l=1u     ng=3   $ three units
xmpa   da    da    vlocal  vlocal  sg13_hv_pmos  w=4u   l=2u     ng=1   $ one unit, short for a mirror pole far above the crossover
xmpb   vcm   da    vlocal  vlocal  sg13_hv_pmos  w=12u  l=2u     ng=3   $ three units

* ======================================================================
* Well rail of the autozero and CMFB switches
* ======================================================================
* A PMOS follower of vcm sits one threshold above it, just over the
* highest output. It sinks the kicks of the switch gates, and a copy of
* the core current lifts it back. In power-down both are off.
xwsrc   vwell  d2   vdda   vdda   sg13_hv_pmos  w=4u   l=2u    ng=1   $ copy of xm3, 10 uA at tt
xwfol   vss    vcm  vwell  vwell  sg13_hv_pmos  w=20u  l=0.5u  ng=4   $ wide, Vsg near its threshold
xwcap   vwell  vss  cap_cmim                    w=36u  l=36u          $ 2 pF

* ======================================================================
* Start-up
* ======================================================================
* Each kick is a long NMOS whose gate rises, so its coupling only lifts
* the node it feeds. The kicks from vlocal lift n1 and ngb. From vlocal,
* ngb only reaches about 1.2 V at ss_cold, against 1.95 V in operation,
* so a weak sink on pgb makes xmb3 carry it the rest of the way. The sink
* is kept weak because a fast fall of pgb couples p5 below vss. A kick
* starts as soon as en rises and stops once a copy of its core's output
* beats the pull-up on its gate.
xkick1  vlocal  kick1  n1   vss  sg13_hv_nmos  w=0.3u  l=20u  ng=1   $ about 1.5 uA
xkick2  vlocal  kick2  ngb  vss  sg13_hv_nmos  w=1u    l=4u   ng=1   $ about 5 uA, the bandgap may overshoot
xkick3  pgb     kick2  vss  vss  sg13_hv_nmos  w=0.3u  l=20u  ng=1   $ about 1 uA

xk1u  kick1  enb   vlocal  vlocal  sg13_hv_pmos  w=0.3u  l=4u     ng=1   $ 1 to 3 uA pull-up
xk1c  kick1  n1    vss     vss     sg13_hv_nmos  w=5u    l=2u     ng=4   $ copy of xm1, trips at 1 to 3 uA in xm1
xk1r  kick1  enb   vss     vss     sg13_hv_nmos  w=0.3u  l=0.45u  ng=1   $ reset

xk2u  kick2  enb   vlocal  vlocal  sg13_hv_pmos  w=0.3u  l=4u     ng=1   $ 1 to 3 uA pull-up
xk2c  kick2  vref  vss     vss     sg13_hv_nmos  w=1u    l=3u     ng=1   $ trips once vref passes 1.1 to 1.2 V
xk2r  kick2  enb   vss     vss     sg13_hv_nmos  w=0.3u  l=0.45u  ng=1   $ reset

* ======================================================================
* bias_ok
* ======================================================================
* Reference current check. The replica is a quarter of xm2 on four times
* xr2, and balances xmc1 at the final current. xmc4 mirrors three quarters
* of the replica, so y falls a quarter short of that balance.
* Keep that margin, because with xmc4 matched to xmc3 only the drain voltage
* of xmc1 set it, and 5 of 30 mismatch samples never raised bias_ok.
xmc1   y   n1   vss     vss     sg13_hv_nmos  w=1.25u  l=2u     ng=1   $ one unit finger, a quarter of xm1
xmc2   dr  n1   sr      vss     sg13_hv_nmos  w=5u     l=2u     ng=4   $ a quarter of xm2
xrr    sr  vss  vss     rppd                  w=1u     l=200u          $ four times xr2
xmc3   dr  dr   vlocal  vlocal  sg13_hv_pmos  w=4u     l=8u     ng=1   $ long, for a small mirror error
xmc4   y   dr   vlocal  vlocal  sg13_hv_pmos  w=3u     l=8u     ng=1   $ three quarters of xmc3
xoff8  y   enr  vlocal  vlocal  sg13_hv_pmos  w=1u     l=0.45u  ng=1   $ y high when off

* hysteresis, y pulled to vss once bias_ok is high
xhy1  y    bias_ok  hy1  vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ switch
xhy2  hy1  n1       vss  vss  sg13_hv_nmos  w=0.3u  l=2u     ng=1   $ about a quarter of the xmc1 current, small to limit the kick into n1

* vcm check. y2 falls once vcm passes vtap. A weak pull-up holds y2 high
* while both inputs start below threshold.
xcvt    cvt  n1    vss     vss     sg13_hv_nmos  w=1.25u  l=2u     ng=1   $ 2.5 uA tail
xcv1    dv1  vtap  cvt     vss     sg13_hv_nmos  w=2u     l=1u     ng=1   $ pair
xcv2    y2   vcm   cvt     vss     sg13_hv_nmos  w=2u     l=1u     ng=1   $ pair
xcvp1   dv1  dv1   vlocal  vlocal  sg13_hv_pmos  w=2u     l=2u     ng=1   $ load
xcvp2   y2   dv1   vlocal  vlocal  sg13_hv_pmos  w=2u     l=2u     ng=1   $ load
xoff9   y2   vss   vlocal  vlocal  sg13_hv_pmos  w=0.3u   l=40u    ng=1   $ about 0.2 uA, a few mV of offset

* y2 only falls to the tail voltage, so a second stage restores the level
xz1     z   y2   vlocal  vlocal  sg13_hv_pmos  w=1u     l=1u     ng=1   $ off when y2 is high
xz2     z   n1   vss     vss     sg13_hv_nmos  w=1.25u  l=8u     ng=1   $ about 0.6 uA pull-down
xoff11  z   enb  vss     vss     sg13_hv_nmos  w=0.5u   l=0.45u  ng=1   $ z low when off

* vcm floats in power-down and may start above vtap, so the check waits
* for the bandgap kick to end. It has hysteresis like the current check.
xzk     z    kick2    vss  vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xhy3    y2   bias_ok  hy3  vss  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ switch
xhy4    hy3  n1       vss  vss  sg13_hv_nmos  w=0.3u  l=2u     ng=1   $ about a quarter of the xcvt current

* bias_ok = not (y or not (z and en))
xvp1  zen      z     vlocal  vlocal  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xvp2  zen      enr   vlocal  vlocal  sg13_hv_pmos  w=1u    l=0.45u  ng=1
xvn1  zen      z     vn      vss     sg13_hv_nmos  w=1u    l=0.45u  ng=1
xvn2  vn       enr   vss     vss     sg13_hv_nmos  w=1u    l=0.45u  ng=1
xop1  ox       zen   vlocal  vlocal  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xop2  bias_ok  y     ox      vlocal  sg13_hv_pmos  w=2u    l=0.45u  ng=1
xon1  bias_ok  y     vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1
xon2  bias_ok  zen   vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* stack nodes held while their stacks are off
* With both devices of a stack off, ox drifted to -1.05 V and an edge kicked
* it further, so ox and vn are tied to vss in that state.
xoxd  ox       zen   vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ matches xon2
xvnd  vn       enb   vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1   $ matches xvn2
.ends bias
