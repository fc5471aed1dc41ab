* two-level netlist with hv devices for the stress measurement tests
.subckt inner a b vss
xn1 a b vss vss sg13_hv_nmos w=1u l=0.45u
+ ng=1
xp1 a b mid mid sg13_hv_pmos w=1u l=0.45u   $ wired to an inner node
xr  a b vss rppd w=1u l=1u
.ends inner
.subckt outer p q vss
xa p q vss inner
.ends outer
xdut n1 n2 0 outer
xother n1 n2 0 0 sg13_hv_nmos w=1u l=0.45u
.control
xignored 1 2 3
.endc
.end
