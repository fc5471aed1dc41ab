* ----------------------------------------------------------------------
* ota.spice  fully differential folded-cascode OTA, NMOS input
* ----------------------------------------------------------------------
.subckt ota inp inn outp outn cmc vbcm ib vdda vss

* reference diode and top sources
xref   ib    ib   vdda vdda sg13_hv_pmos w=10u   l=2u   ng=4    $ 10 uA at vdda - 1 V
xsrcp  foldp ib   vdda vdda sg13_hv_pmos w=50u   l=2u   ng=20   $ 5x reference, same 2.5 um finger
xsrcn  foldn ib   vdda vdda sg13_hv_pmos w=50u   l=2u   ng=20

* input pair and tail
xinp   foldn inp  tail vss  sg13_hv_nmos w=60u   l=0.5u ng=12   $ moderate inversion, gm for 25 MHz at 0.6x current
xinn   foldp inn  tail vss  sg13_hv_nmos w=60u   l=0.5u ng=12
xtail  tail  vbn  vss  vss  sg13_hv_nmos w=16u   l=2u   ng=20   $ 20 units of the vbn diode

* cascodes
xcpp   outp  vbpc foldp vdda sg13_hv_pmos w=24u  l=0.5u ng=6    $ low Vdsat for swing to 2.0 V at 3.0 V
xcpn   outn  vbpc foldn vdda sg13_hv_pmos w=24u  l=0.5u ng=6
xcnp   outp  vbnc sinkp vss  sg13_hv_nmos w=10u  l=0.5u ng=10   $ 1 um fingers like the replica cascode
xcnn   outn  vbnc sinkn vss  sg13_hv_nmos w=10u  l=0.5u ng=10

* common-mode controlled sinks
xsnkp  sinkp cmc  vss  vss  sg13_hv_nmos w=8u    l=2u   ng=10   $ 10 units of the vbcm replica
xsnkn  sinkn cmc  vss  vss  sg13_hv_nmos w=8u    l=2u   ng=10

* bias branches, 2.5 uA each
xmb1   vbn   ib   vdda vdda sg13_hv_pmos w=2.5u  l=2u   ng=1    $ one finger of the reference
xdbn   vbn   vbn  vss  vss  sg13_hv_nmos w=0.8u  l=2u   ng=1    $ unit of tail and sinks
xmb2   vbnc  ib   vdda vdda sg13_hv_pmos w=2.5u  l=2u   ng=1
xdbnc  vbnc  vbnc vss  vss  sg13_hv_nmos w=0.5u  l=4u   ng=1    $ sink Vds 0.3 V at ss_cold
xmb3   vbpc  vbn  vss  vss  sg13_hv_nmos w=0.8u  l=2u   ng=1    $ one unit
xdbpc  vbpc  vbpc vdda vdda sg13_hv_pmos w=0.75u l=2u   ng=1    $ source Vsd 0.27 V at ss_cold
xcbpc  vbpc  vdda cap_cmim w=26u l=26u                          $ 1 pF, holds vbpc while the fold nodes jump at enable

* vbcm replica of one sink and its cascode
* The replica keeps the sink's own Vds, because the SC CMFB turns any error
* between vbcm and the settled cmc into the same output common-mode error.
xmb4   vbcm  ib   vdda vdda sg13_hv_pmos w=2.5u  l=2u   ng=1
xrcas  vbcm  vbnc rep  vss  sg13_hv_nmos w=1u    l=0.5u ng=1    $ one finger of a cascode
xrsnk  rep   vbcm vss  vss  sg13_hv_nmos w=0.8u  l=2u   ng=1    $ one finger of a sink
xcbcm  vbcm  vss  cap_cmim w=26u l=26u                          $ 1 pF, absorbs the CMFB refresh charge

* power-down state
* Without reference current every gate but cmc settles through a diode. While
* unbiased, cmc is tied to vbcm and the outputs to a weak diode near vss, so at
* enable the outputs only rise towards vcm and Cc cannot pull cmc below vss.
xpdu   pdn   pdn  vdda vdda sg13_hv_pmos w=0.15u l=40u  ng=1    $ diode, pdn sits below vdda in power-down
xpdd   pdn   vbn  vss  vss  sg13_hv_nmos w=1u    l=1u   ng=1    $ pdn below 10 mV while biased
xpdc   cmc   pdn  vbcm vss  sg13_hv_nmos w=0.5u  l=1u   ng=1
xpdop  outp  pdn  rest vss  sg13_hv_nmos w=0.5u  l=1u   ng=1
xpdon  outn  pdn  rest vss  sg13_hv_nmos w=0.5u  l=1u   ng=1
xpdr   rest  rest vss  vss  sg13_hv_nmos w=0.5u  l=4u   ng=1    $ sinks leakage only, light load on vcm at start-up
.ends ota
