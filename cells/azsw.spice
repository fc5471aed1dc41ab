* ----------------------------------------------------------------------
* azsw.spice  autozero switch, OTA input to output
* ----------------------------------------------------------------------
.subckt azsw x out phi1e_b vdda

* PMOS in its n-well, so the floating top plate carries no n+ junction.
xsw  x  phi1e_b  out  vdda  sg13_hv_pmos  w=2u  l=0.45u  ng=1   $ few kohm at 1.5 V, about 3 fC injected

.ends azsw
