* ----------------------------------------------------------------------
* phasegen.spice  non-overlap phases and blanking delay on vdda
* ----------------------------------------------------------------------

* ======================================================================
* Gates
* ======================================================================

.subckt phasegen_inv a y vdda vss wn=0.6u wp=1.5u l=0.45u
xn  y  a  vss   vss   sg13_hv_nmos  w={wn}  l={l}
xp  y  a  vdda  vdda  sg13_hv_pmos  w={wp}  l={l}
.ends phasegen_inv

.subckt phasegen_nand2 a b y vdda vss
xna  y    a  mid   vss   sg13_hv_nmos  w=1.2u  l=0.45u   $ twice the inverter, two in series
xnb  mid  b  vss   vss   sg13_hv_nmos  w=1.2u  l=0.45u
xpa  y    a  vdda  vdda  sg13_hv_pmos  w=1.5u  l=0.45u
xpb  y    b  vdda  vdda  sg13_hv_pmos  w=1.5u  l=0.45u
.ends phasegen_nand2

.subckt phasegen_nand3 a b c y vdda vss
xna  y     a  mid1  vss   sg13_hv_nmos  w=1.8u  l=0.45u   $ three times the inverter, three in series
xnb  mid1  b  mid2  vss   sg13_hv_nmos  w=1.8u  l=0.45u
xnc  mid2  c  vss   vss   sg13_hv_nmos  w=1.8u  l=0.45u
xpa  y     a  vdda  vdda  sg13_hv_pmos  w=1.5u  l=0.45u
xpb  y     b  vdda  vdda  sg13_hv_pmos  w=1.5u  l=0.45u
xpc  y     c  vdda  vdda  sg13_hv_pmos  w=1.5u  l=0.45u
.ends phasegen_nand3

.subckt phasegen_nor2 a b y vdda vss
xna  y    a  vss   vss   sg13_hv_nmos  w=0.6u  l=0.45u
xnb  y    b  vss   vss   sg13_hv_nmos  w=0.6u  l=0.45u
xpa  mid  a  vdda  vdda  sg13_hv_pmos  w=3u    l=0.45u   $ twice the inverter, two in series
xpb  y    b  mid   vdda  sg13_hv_pmos  w=3u    l=0.45u
.ends phasegen_nor2

* ======================================================================
* Phase generator
* ======================================================================

.subckt phasegen clk run en phi1e_b phi1 phi1_b phi1c phi2 phi2_b pre pre_b vdda vss

* blanking delay
* The ramp charges through rppd while clk is high and is emptied at once while
* clk is low, so every period starts from 0 V and tb needs no settling.
xclkb    clk       clk_b      vdda  vss   phasegen_inv
xcharge  top       clk_b      vdda  vdda  sg13_hv_pmos  w=1u  l=0.45u       $ a few kohm, small against rppd
xreset   ramp      clk_b      vss   vss   sg13_hv_nmos  w=1u  l=0.45u       $ empties the ramp in 10 ns
xres     top       ramp       vss   rppd  w=0.5u  l=37u  b=10              $ 213 kohm, tb 80 ns at tt
xcap     ramp      vss        cap_cmim  w=18u  l=18u                       $ 0.49 pF
xdetect  ramp      ramp_b     vdda  vss   phasegen_inv  wn=0.5u  wp=1.5u  l=2u   $ long, limits crowbar on the slow ramp
xblank   ramp_b    blanked    vdda  vss   phasegen_inv

* track request
xtrack   clk       blanked    run   track_b  vdda  vss  phasegen_nand3

* phi1e, on once phi2 is off at the output
xgap1    phi2      gap_b      vdda  vss   phasegen_inv  l=2u                $ phi2 to phi1e gap of 2 ns
xgap2    gap_b     gap        vdda  vss   phasegen_inv  l=2u
xphi1e   track_b   gap        phi1e vdda  vss  phasegen_nor2
xphi1eo  phi1e     phi1e_b    vdda  vss   phasegen_inv  wn=6u  wp=15u       $ sharp sampling edge into 0.3 pF

* phi1, lagging phi1e and interlocked with phi1c at the output
xlag1    phi1e     lag1       vdda  vss   phasegen_inv  l=1.5u              $ phi1 falls 1.7 ns after phi1e
xlag2    lag1      lag2       vdda  vss   phasegen_inv  l=1.5u
xlag3    lag2      lag_b      vdda  vss   phasegen_inv  l=1.5u
xwait1   phi1c     wait1_b    vdda  vss   phasegen_inv  l=2.5u              $ break-before-make of 2.5 ns
xwait2   wait1_b   wait1      vdda  vss   phasegen_inv  l=2.5u
xphi1    lag_b     wait1      phi1_int  vdda  vss  phasegen_nor2
xphi1n   phi1_int  phi1_n     vdda  vss   phasegen_inv  wn=1.5u  wp=4u
xphi1o   phi1_n    phi1       vdda  vss   phasegen_inv  wn=4u  wp=10u       $ 0.3 pF in 0.7 ns
xphi1bo  phi1      phi1_b     vdda  vss   phasegen_inv  wn=4u  wp=10u

* phi1c, on once phi1 is off at the output
xwait3   phi1      wait2_b    vdda  vss   phasegen_inv  l=2.5u              $ break-before-make of 2.5 ns
xwait4   wait2_b   wait2      vdda  vss   phasegen_inv  l=2.5u
xphi1c   wait2     phi1e      phi1c_int  vdda  vss  phasegen_nor2
xphi1cn  phi1c_int phi1c_n    vdda  vss   phasegen_inv  wn=1.5u  wp=4u
xphi1co  phi1c_n   phi1c      vdda  vss   phasegen_inv  wn=4u  wp=10u

* phi2, on once phi1c is on
xphi2    track_b   phi1c      phi2_n  vdda  vss  phasegen_nand2
xphi2o   phi2_n    phi2       vdda  vss   phasegen_inv  wn=4u  wp=10u
xphi2bo  phi2      phi2_b     vdda  vss   phasegen_inv  wn=4u  wp=10u

* CMFB precharge
xrunb    run       run_b      vdda  vss   phasegen_inv
xpre     en        run_b      pre_n  vdda  vss  phasegen_nand2
xpreo    pre_n     pre        vdda  vss   phasegen_inv  wn=2u  wp=5u        $ no timing, 0.3 pF in 1.2 ns
xprebo   pre       pre_b      vdda  vss   phasegen_inv  wn=2u  wp=5u

.ends phasegen
