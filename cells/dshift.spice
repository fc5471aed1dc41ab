* ----------------------------------------------------------------------
* dshift.spice  vdda to vcore level shifter for bias_ok
* ----------------------------------------------------------------------
.subckt dshift in out vcore vdda vss

* hv inverter on vcore, its gates take the full vdda swing
xh1  mid  in  vcore  vcore  sg13_hv_pmos  w=4u  l=0.45u  ng=2   $ wide, Vsg is only vcore when on
xh2  mid  in  vss    vss    sg13_hv_nmos  w=1u  l=0.45u  ng=1

* core inverter
xl1  out  mid  vcore  vcore  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xl2  out  mid  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends dshift
