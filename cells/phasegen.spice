* ----------------------------------------------------------------------
* phasegen.spice  non-overlap phases and blanking delay on vdda
* ----------------------------------------------------------------------

* ======================================================================
* Gates
* ======================================================================
* Every gate sits between its own top rail and bottom rail. PMOS wells are
* on the top rail, NMOS bodies on vss.
* Stack order matters. In a NOR the input next to the rail switches ahead of
* the input next to the output on both edges, and in a NAND the input next to
* vss falls first. An inner node then never floats near a rail while a gate
* edge or the charge of a turning-off channel kicks it past that rail.

.subckt phasegen_inv a y top bottom vss wn=0.6u wp=1.5u l=0.45u
xn  y  a  bottom  vss  sg13_hv_nmos  w={wn}  l={l}
xp  y  a  top     top  sg13_hv_pmos  w={wp}  l={l}
.ends phasegen_inv

.subckt phasegen_nand2 a b y top vss
xna  y    a  mid  vss  sg13_hv_nmos  w=1.2u  l=0.45u   $ twice the inverter, two in series
xnb  mid  b  vss  vss  sg13_hv_nmos  w=1.2u  l=0.45u
xpa  y    a  top  top  sg13_hv_pmos  w=1.5u  l=0.45u
xpb  y    b  top  top  sg13_hv_pmos  w=1.5u  l=0.45u
.ends phasegen_nand2

.subckt phasegen_nand3 a b c y top vss
xna  y     a  mid1  vss  sg13_hv_nmos  w=1.8u  l=0.45u   $ three times the inverter, three in series
xnb  mid1  b  mid2  vss  sg13_hv_nmos  w=1.8u  l=0.45u
xnc  mid2  c  vss   vss  sg13_hv_nmos  w=1.8u  l=0.45u
xpa  y     a  top   top  sg13_hv_pmos  w=1.5u  l=0.45u
xpb  y     b  top   top  sg13_hv_pmos  w=1.5u  l=0.45u
xpc  y     c  top   top  sg13_hv_pmos  w=1.5u  l=0.45u
.ends phasegen_nand3

.subckt phasegen_nor2 a b y top bottom vss wn=0.6u wp=3u
xna  y    a  bottom  vss  sg13_hv_nmos  w={wn}  l=0.45u
xnb  y    b  bottom  vss  sg13_hv_nmos  w={wn}  l=0.45u
xpa  mid  a  top     top  sg13_hv_pmos  w={wp}  l=0.45u   $ twice the inverter, two in series
xpb  y    b  mid     top  sg13_hv_pmos  w={wp}  l=0.45u
.ends phasegen_nor2

* RC delay and two inverters
.subckt phasegen_delay a y top vss lr=23u
xres   a   rc   vss  rppd      w=0.5u  l={lr}  b=4
xcap   rc  vss  cap_cmim       w=5.7u  l=5.7u          $ 48 fF, small so that the rail droops less
xinv1  rc  yb   top  vss  vss  phasegen_inv
xinv2  yb  y    top  vss  vss  phasegen_inv  wn=1.2u  wp=3u
.ends phasegen_delay

* RC delay and one inverter
.subckt phasegen_idelay a y top vss lr=23u
xres   a   rc   vss  rppd      w=0.5u  l={lr}  b=4
xcap   rc  vss  cap_cmim       w=5.7u  l=5.7u
xinv   rc  y    top  vss  vss  phasegen_inv  wn=1.2u  wp=3u
.ends phasegen_idelay

* ======================================================================
* Phase generator
* ======================================================================

.subckt phasegen clk run en phi1e_b phi1 phi1_b phi1c phi2 phi2_b pre pre_b vdda vss

* local rail
* The logic runs on vloc, below vdda, so the kick that a gate couples onto its
* own output stays under 3.6 V at ff_hot. While enabled the bleed sets the drop
* across xrtop. In power-down only the diode holds vloc, which creeps up to
* about 0.1 V under vdda at ff_hot with nothing switching.
xrail    vloc    vloc     vdda   vdda  sg13_hv_pmos  w=40u  l=0.45u  ng=8   $ clamps the drop on heavy edges
xtop     vtop    en_on_b  vdda   vdda  sg13_hv_pmos  w=4u   l=0.45u  ng=1    $ small against xrtop
xrtop    vtop    vloc     vss    rppd  w=0.5u  l=10.5u  b=10               $ 60 kohm, 0.25 V drop at ff_hot
xdecap   vloc    vss      cap_cmim     w=45u   l=45u                       $ 3 pF
xbleed   floor   en_on_b  vloc   vloc  sg13_hv_pmos  w=0.5u  l=8u  ng=1    $ 4 uA at ff_hot

* floor
* The complementary outputs drive PMOS gates whose wells sit on vdda, so they
* pull down to a floor of about 0.15 V instead of vss. The bleed sets it. A
* PMOS bleed couples its gate edges into vloc and not into the floor.
xfloor   floor   vss      vss    rppd  w=0.5u  l=5.8u  b=10                $ 33 kohm
xflcap   floor   vss      cap_cmim     w=36u   l=36u                       $ 2 pF

* sampling rail
* phi1e_b is driven from vhi, which follows vloc slowly, so the droop of vloc at
* the hold edge reaches the autozero gates only in part.
xrhi     vloc    vhi      vss    rppd  w=0.5u  l=17.5u  b=10               $ 100 kohm
xhicap   vhi     vss      cap_cmim     w=36u   l=36u                       $ 2 pF

* enable filter
* en reaches the logic only through RC stages, so no gate switches at the
* enable edge itself while vloc still sits near vdda.
xenres1  en       en_fast  vss  rppd  w=0.5u  l=35u  b=10                  $ 200 kohm
xencap1  en_fast  vss      cap_cmim   w=8u    l=8u                         $ 96 fF, 20 ns
xenres2  en_fast  en_slow  vss  rppd  w=0.5u  l=92u  b=20                  $ 1 Mohm
xencap2  en_slow  vss      cap_cmim   w=18u   l=18u                        $ 0.49 pF, 0.5 us
* A Schmitt trigger here stopped the solver as it snapped, so a long inverter
* takes the slow edge. Nothing else switches while en_slow crosses. Its output
* drives one gate only, because the hold edge kicked it 0.43 V below vss while
* it also drove xhold.
xen1     en_slow  en_x     vloc  vss    vss  phasegen_inv  wn=0.5u  wp=1.5u  l=2u   $ long, limits crowbar on the slow edge
xen2     en_x     en_ok    vloc  vss    vss  phasegen_inv
xen3     en_ok    en_b     vloc  vss    vss  phasegen_inv

* rail enable, on from en_fast until en_ok has fallen
* The bleed must outlast the phase edges at power-down, or the floor sinks
* under the complementary outputs as they rise.
xon      en_fast  en_ok    en_on_b  vloc  floor  vss  phasegen_nor2

* input buffers
* clk and run swing above vloc, so they enter through an inverter each and
* never reach a series stack, whose inner node they would pump above vloc.
xclkb    clk       clk_b      vloc  floor vss   phasegen_inv
xclki    clk_b     clk_i      vloc  vss   vss   phasegen_inv
xrunb    run       run_b      vloc  floor vss   phasegen_inv
xruni    run_b     run_i      vloc  vss   vss   phasegen_inv

* blanking delay
* The ramp charges through rppd while clk is high and is emptied at once while
* clk is low, so every period starts from 0 V and tb needs no settling.
xcharge  top       clk_b      vloc  vloc  sg13_hv_pmos  w=1u  l=0.45u      $ a few kohm, small against rppd
xreset   ramp      clk_b      vss   vss   sg13_hv_nmos  w=1u  l=0.45u      $ empties the ramp in 10 ns
xres     top       ramp       vss   rppd  w=0.5u  l=37u  b=10              $ 213 kohm, tb 80 ns at tt
xcap     ramp      vss        cap_cmim  w=18u  l=18u                       $ 0.49 pF
xdetect  ramp      ramp_b     vloc  vss   vss   phasegen_inv  wn=0.5u  wp=1.5u  l=2u   $ long, limits crowbar on the slow ramp
xblank   ramp_b    blanked    vloc  vss   vss   phasegen_inv

* track request
xtrack   blanked   clk_i      run_i track_b  vloc  vss  phasegen_nand3

* autozero hold-off
* armed is set through xset at the first low clk after run rises and is
* cleared at once when run falls. Until then hold keeps phi1e high, from the
* precharge through the first track. run is delayed so that a late clk edge
* cannot set it in the high phase.
xrund    run_i     run_d      vloc  vss   phasegen_delay
xset     armed     clk_i      run_d  vloc  sg13_hv_pmos  w=0.6u  l=0.45u    $ passes run_d while clk is low
xclear   armed     run_b      vss    vss   sg13_hv_nmos  w=2u    l=0.45u    $ wins against xset while run_d lags
xarmn    armed     armed_n    vloc  vss   vss   phasegen_inv
xkeep    armed_n   armed      vloc  vss   vss   phasegen_inv  wn=0.3u  wp=0.3u  l=1u   $ weak keeper
xhold    armed     en_b       hold        vloc  vss  vss  phasegen_nor2

* phi1e, on once phi2 is off at the output, or while held
xgap     phi2      gap        vloc  vss   phasegen_delay  lr=9u            $ phi2 to phi1e gap of 2 ns
xphi1e   track_b   gap        phi1e       vloc  vss  vss  phasegen_nor2  wn=1.2u  wp=4u
xphi1eo  hold      phi1e      phi1e_b     vhi   floor  vss  phasegen_nor2  wn=2u  wp=12u   $ sharp sampling edge

* phi1, lagging phi1e at the output and interlocked with phi1c
xlagi    phi1e_b   phi1e_x    vloc  vss   vss   phasegen_inv                $ keeps the RC off vhi
xlag     phi1e_x   lag_b      vloc  vss   phasegen_idelay  lr=6u           $ phi1 falls 2 ns after phi1e
xwait1   phi1c     wait1      vloc  vss   phasegen_delay  lr=15.4u         $ break-before-make of 2.5 ns
xphi1    lag_b     wait1      phi1_int    vloc  vss  vss  phasegen_nor2
xphi1n   phi1_int  run_i      phi1_n      vloc  vss  phasegen_nand2        $ run low opens the T-switches at once
xphi1o   phi1_n    phi1       vloc  vss   vss   phasegen_inv  wn=2u  wp=5u
xphi1bo  phi1      phi1_b     vloc  floor vss   phasegen_inv  wn=2u  wp=5u

* phi1c, on once phi1 is off at the output
xwait2   phi1      wait2      vloc  vss   phasegen_delay  lr=15.4u         $ break-before-make of 2.5 ns
xphi1c   phi1e     wait2      phi1c_int   vloc  vss  vss  phasegen_nor2
xphi1cn  phi1c_int phi1c_n    vloc  vss   vss   phasegen_inv  wn=1u  wp=2.5u
xphi1co  phi1c_n   phi1c      vloc  vss   vss   phasegen_inv  wn=2u  wp=5u

* phi2, on once phi1c is on
xphi2    phi1c     track_b    phi2_n      vloc  vss  phasegen_nand2
xphi2o   phi2_n    phi2       vloc  vss   vss   phasegen_inv  wn=2u  wp=5u
xphi2bo  phi2      phi2_b     vloc  floor vss   phasegen_inv  wn=2u  wp=5u

* CMFB precharge
xpre     en_ok     run_b      pre_n       vloc  vss  phasegen_nand2
xpreo    pre_n     pre        vloc  vss   vss   phasegen_inv  wn=2u  wp=5u
xprebo   pre       pre_b      vloc  floor vss   phasegen_inv  wn=2u  wp=5u

.ends phasegen
