* ----------------------------------------------------------------------
* fbcap.spice  feedback capacitors, one holdcap unit each
* ----------------------------------------------------------------------
.subckt fbcap xp outp xn outn

xcfp  xp  outp  cap_cmim  w=21u  l=21u   $ Cs/6 from the same unit
xcfn  xn  outn  cap_cmim  w=21u  l=21u

.ends fbcap
