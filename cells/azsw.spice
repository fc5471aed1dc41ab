* ----------------------------------------------------------------------
* azsw.spice  autozero switch, OTA input to output
* ----------------------------------------------------------------------
.subckt azsw x out phi1e_b vwell

* PMOS in its n-well, so the floating top plate carries no n+ junction. The well
* sits on its own rail just above the highest output, because on vdda the body
* effect left the switch at 135 to 299 kohm at ss, -40 C and 3.6 V.
xsw  x  phi1e_b  out  vwell  sg13_hv_pmos  w=16u  l=0.45u  ng=4   $ about 6 kohm at 1.5 V and 0.15 V gate, well on vdda

.ends azsw
