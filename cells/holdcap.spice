* ----------------------------------------------------------------------
* holdcap.spice  common-centroid hold and feedback capacitor array
* ----------------------------------------------------------------------
.subckt holdcap hp xp hn xn outp outn

* ks side, six units
* Each unit is its own instance, so mismatch draws it alone. Top plate (PLUS) on the
* OTA input, bottom plate on the driven hold node.
xcp1  xp  hp    cap_cmim  w=21u  l=21u   $ 0.665 pF unit
xcp2  xp  hp    cap_cmim  w=21u  l=21u
xcp3  xp  hp    cap_cmim  w=21u  l=21u
xcp4  xp  hp    cap_cmim  w=21u  l=21u
xcp5  xp  hp    cap_cmim  w=21u  l=21u
xcp6  xp  hp    cap_cmim  w=21u  l=21u

* sw side, six units
xcn1  xn  hn    cap_cmim  w=21u  l=21u
xcn2  xn  hn    cap_cmim  w=21u  l=21u
xcn3  xn  hn    cap_cmim  w=21u  l=21u
xcn4  xn  hn    cap_cmim  w=21u  l=21u
xcn5  xn  hn    cap_cmim  w=21u  l=21u
xcn6  xn  hn    cap_cmim  w=21u  l=21u

* feedback, one unit a side, so Cs/Cf = 6
xcfp  xp  outp  cap_cmim  w=21u  l=21u
xcfn  xn  outn  cap_cmim  w=21u  l=21u

.ends holdcap
