* hierarchical core for the flat naming tests of the stress measurement
.subckt drive a y vss
xn1 y a vss vss sg13_hv_nmos w=1u l=0.45u
xp1 y a top top sg13_hv_pmos w=1u l=0.45u
xc  top vss cap_cmim w=5u l=5u
.ends drive
.subckt core in out vss
xdrv in inner vss drive
xsw  out inner in vss sg13_hv_nmos w=1u l=0.45u
.ends core
.subckt top in out vss
xcore in out vss core
.ends top
xdut n1 n2 0 top
.end
