* ----------------------------------------------------------------------
* azsw.spice  autozero switch, OTA input to output
* ----------------------------------------------------------------------
.subckt azsw x out phi1e_b vdda

* PMOS in its n-well, so the floating top plate carries no n+ junction. Its gate
* only falls to the phase generator's 0.15 V floor, so it is wide: Ron*Cs stays
* near 25 ns at 1.5 V and the autozero settles within the track.
xsw  x  phi1e_b  out  vdda  sg13_hv_pmos  w=16u  l=0.45u  ng=4   $ about 6 kohm at 1.5 V and 0.15 V gate

.ends azsw
