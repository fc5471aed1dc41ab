* ----------------------------------------------------------------------
* tswitch.spice  sampling T-switch of two hv NMOS and clamp
* ----------------------------------------------------------------------
.subckt tswitch in out outer inner clamp vss

* series pair
xouter  in   outer  mid  vss  sg13_hv_nmos  w=20u  l=0.45u  ng=4   $ 90 ohm each at vdrv 2.0 V, ss_cold
xinner  mid  inner  out  vss  sg13_hv_nmos  w=20u  l=0.45u  ng=4   $ matched to outer, Ron*Cs under 1 ns

* mid-node clamp
xclamp  mid  clamp  vss  vss  sg13_hv_nmos  w=4u   l=0.45u  ng=1   $ holds mid within 50 mV in a -0.8 V dip

.ends tswitch
