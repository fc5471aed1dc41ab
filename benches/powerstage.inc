* ----------------------------------------------------------------------
* powerstage.inc  converter switches and inductor for benches
* ----------------------------------------------------------------------

* The benches drive the gates, lagging clk by 20 ns with 20 ns dead times, so
* that a reference run can hold the low side on.
.subckt powerstage ks sw hs_src ls_src out

* switches
* Kit hv devices, 0.5 ohm low side. The low side's source is the vss point of the macro.
rhsg    hs_src  hs_gate  10
rlsg    ls_src  ls_gate  10
vpwr    pwr  0  3.6
xhs     sw_node  hs_gate  pwr  pwr  sg13_hv_pmos  w=4000u  l=0.45u  ng=400
xls     sw_node  ls_gate  0    0    sg13_hv_nmos  w=3000u  l=0.45u  ng=300

* switch node parasitics and dead-time diode
* Alone, the low side's MOS-diode conduction took sw to -1.3 V at 350 mA. A freewheel
* diode holds the dead-time dip near -0.6 V.
csw     sw_node  0  20p
dfree   0  sw_node  freewheel
.model  freewheel  d(is={freewheel_is} n=1 rs=0.1 cjo=20p)

* inductor, 10 uH with Q of 20 at 1 MHz
lind    sw_node  lx  10u
rind    lx  out  3.14

* Kelvin and switch-node traces into the macro
rks     0        ks  0.2
rsw     sw_node  sw  0.2

.ends powerstage

.param freewheel_is = 5e-11
