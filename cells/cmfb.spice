* ----------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* ----------------------------------------------------------------------
.subckt cmfb outp outn cmc vbcm vcm vwell phi1 phi1_b phi2 phi2_b pre pre_b vdda vss

* sense capacitors, bottom plate on the output
xccp   cmc  outp cap_cmim w=11.5u l=11.5u                            $ 200 fF
xccn   cmc  outn cap_cmim w=11.5u l=11.5u

* vcm decoupling
* vcm comes from a buffer with little drive, which the refresh charge and the
* bias start-up would otherwise kick by more than 0.1 V.
xcvcm  vcm  vss  cap_cmim w=36u l=36u                                $ 2 pF

* switched capacitors
xcsp   bp   ap   cap_cmim w=11.5u l=11.5u                            $ equal to Cc, error halves each cycle
xcsn   bn   an   cap_cmim w=11.5u l=11.5u

* refresh from vcm and vbcm in phi1
* The vcm side is a PMOS alone. At power-down vcm drops to vss while phi1 may
* still be high, and an NMOS there would let ap follow it down and then kick it
* below vss as it opens. The PMOS stops conducting with ap near one threshold.
xrapb  ap   phi1_b vcm  vwell sg13_hv_pmos w=2u   l=0.45u ng=1        $ four times the transfer PMOS, in place of the NMOS
xranb  an   phi1_b vcm  vwell sg13_hv_pmos w=2u   l=0.45u ng=1
xrbp   bp   phi1   vbcm vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ vbcm near 0.95 V, NMOS alone
xrbn   bn   phi1   vbcm vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

* transfer to the outputs in phi2
xtap   ap   phi2   outp vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xtapb  ap   phi2_b outp vwell sg13_hv_pmos w=0.5u l=0.45u ng=1
xtan   an   phi2   outn vss   sg13_hv_nmos w=0.5u l=0.45u ng=1
xtanb  an   phi2_b outn vwell sg13_hv_pmos w=0.5u l=0.45u ng=1
xtbp   bp   phi2   cmc  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1        $ small, to limit injection onto cmc
xtbn   bn   phi2   cmc  vss   sg13_hv_nmos w=0.5u l=0.45u ng=1

* precharge while the bias is on and run is low
* The outputs are tied to vcm as well, so Cc also starts at vcm - vbcm.
xpop   outp pre    vcm  vss   sg13_hv_nmos w=1u   l=0.45u ng=1        $ twice the transfer switches
xpopb  outp pre_b  vcm  vwell sg13_hv_pmos w=1u   l=0.45u ng=1
xpon   outn pre    vcm  vss   sg13_hv_nmos w=1u   l=0.45u ng=1
xponb  outn pre_b  vcm  vwell sg13_hv_pmos w=1u   l=0.45u ng=1
xpoc   cmc  pre    vbcm vss   sg13_hv_nmos w=1u   l=0.45u ng=1
.ends cmfb
