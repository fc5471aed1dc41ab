* extracted core for the model's capacitance tests
* ----------------------------------------------------------------------
* model_core.spice  two-unit Cs, one-unit Cf, wiring and a MOS
* ----------------------------------------------------------------------
.subckt core ks sw hp hn xp xn outp outn vss
X1 xp hp cap_cmim l=10u w=10u
X2 xp hp cap_cmim l=10u w=10u
X3 xn hn cap_cmim l=10u
+ w=10u
X4 xn hn cap_cmim l=10u w=10u
X5 xp outp cap_cmim l=5u w=5u
X6 xn outn cap_cmim l=5u w=5u
X7 vss vss cap_cmim l=10u w=10u
X8 hp phi1 ks vss sg13_hv_nmos w=5u l=0.45u
Cw1 hp xp 2e-15
Cw2 xn hn 3f
Cw3 xp vss 0.1p
Cw4 vss xn 50e-15
Cw5 xp hn 1e-15
Cw6 xn xp 4e-15
Cw7 sw xn 0.5e-15
.ends core

.subckt other a b
X1 a b cap_cmim l=10u w=10u
.ends other
