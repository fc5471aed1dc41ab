* the same core as its extraction lists it, one level, '/' as '_'
.subckt core in out vss
xm1 inner in vss vss sg13_hv_nmos w=1u l=0.45u
xm2 inner in xdrv_top xdrv_top sg13_hv_pmos w=1u l=0.45u
xm3 out inner in vss sg13_hv_nmos w=1u l=0.45u
xc1 xdrv_top vss cap_cmim w=5u l=5u
.ends core
.subckt top in out vss
xcore in out vss core
.ends top
xdut n1 n2 0 top
.end
