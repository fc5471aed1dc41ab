* ----------------------------------------------------------------------
* refsw.spice  hold-node switch to vss with its vdrv driver
* ----------------------------------------------------------------------
.subckt refsw hold phi2 vdrv vss

* driver on vdrv
xn1   phi2_b  phi2    vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xp1   phi2_b  phi2    vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1
xn2   gate    phi2_b  vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xp2   gate    phi2_b  vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1

* switch
xsw   hold    gate    vss   vss   sg13_hv_nmos  w=6u   l=0.45u  ng=2   $ Ron*Cs about 1.2 ns at ss_cold

.ends refsw
