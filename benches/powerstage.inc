* ----------------------------------------------------------------------
* powerstage.inc  converter switches and inductor for benches
* ----------------------------------------------------------------------

* The benches drive the gates, lagging clk by 20 ns with 20 ns dead times, so
* that a reference run can hold the low side on.
.subckt powerstage ks sw hs_src ls_src out

* switches
* Kit hv devices. The low side's source is the vss point of the macro. The high
* side is wide enough that sw reaches 3.6 V within 10 mV at 230 mA, and its rail
* ramps with the macro's rails, since every run starts from 0 V.
vpwr    pwr      0  pwl(0 0  100n 3.6)
rhsg    hs_src   hs_gate  1
rlsg    ls_src   ls_gate  10
xhs     sw_node  hs_gate  pwr  pwr  sg13_hv_pmos  w=100000u  l=0.45u  ng=10000
xls     sw_node  ls_gate  0    0    sg13_hv_nmos  w=3000u    l=0.45u  ng=300

* switch node parasitics and dead-time diode
* Alone, the low side's MOS-diode conduction took sw to -1.3 V at 350 mA. A
* freewheel diode sets the dead-time dip instead. It runs at 27 C at every
* corner, so the depth of the dip follows its current and not the corner.
csw     sw_node  0  20p
dfree   0  sw_node  freewheel  temp=27
.model  freewheel  d(is={freewheel_is} n=1 rs=0.1 cjo=20p)

* inductor, 10 uH with Q of 20 at 1 MHz, its current set at the start
lind    sw_node  lx  10u  ic={inductor_start}
rind    lx       out 3.14

* Kelvin and switch-node traces into the macro
rks     0        ks  0.2
rsw     sw_node  sw  0.2

.ends powerstage

* dip to -0.6 V at 145 mA
.param freewheel_is   = 1.7e-11
.param inductor_start = 0
