* ----------------------------------------------------------------------
* holdcap.spice  common-centroid 4 pF hold capacitor pair
* ----------------------------------------------------------------------
.subckt holdcap hp xp hn xn

* ks side, six units
* Each unit is its own instance, so mismatch draws it alone. Top plate (PLUS) on the
* OTA input, bottom plate on the driven hold node.
xcp1  xp  hp  cap_cmim  w=21u  l=21u   $ 0.665 pF unit
xcp2  xp  hp  cap_cmim  w=21u  l=21u
xcp3  xp  hp  cap_cmim  w=21u  l=21u
xcp4  xp  hp  cap_cmim  w=21u  l=21u
xcp5  xp  hp  cap_cmim  w=21u  l=21u
xcp6  xp  hp  cap_cmim  w=21u  l=21u

* sw side, six units
xcn1  xn  hn  cap_cmim  w=21u  l=21u
xcn2  xn  hn  cap_cmim  w=21u  l=21u
xcn3  xn  hn  cap_cmim  w=21u  l=21u
xcn4  xn  hn  cap_cmim  w=21u  l=21u
xcn5  xn  hn  cap_cmim  w=21u  l=21u
xcn6  xn  hn  cap_cmim  w=21u  l=21u

* wire estimates
* Bottom plate to substrate and routing, until the array is drawn and extracted.
cwhp  hp  0  25f
cwhn  hn  0  25f
cwxp  xp  0  5f
cwxn  xn  0  5f

.ends holdcap
