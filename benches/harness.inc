* ----------------------------------------------------------------------
* harness.inc  supplies, reset and loads around the channel
* ----------------------------------------------------------------------

* channel levels
.include ../cells/channel.spice
.include ../cells/gainstage.spice

* supplies
* Every node starts at 0 V and the rails ramp up in 100 ns, so no run needs an
* operating point, which the channel in power-down did not always find. The
* rails are stiff, as the decoupled rails of the chip are: a series resistor let
* return current lift vdda above the corner's 3.6 V.
vdda    vdda     0  pwl(0 0  100n {vdd})
vcore   vcore    0  pwl(0 0  100n {vcore})

* reset on vcore
vrst    rst_src  0  pwl(0 0  150n 0  152n {vcore})
rrst    rst_src  rst_n  100
ren     en_src   en     100

* channel, its sequencer placed by each bench
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel

* next stage, 1 pF each side
cloadp  outp  0  1p
cloadn  outn  0  1p

* Top plates have no DC path while they hold, so every node gets 1 Tohm to ground.
.option rshunt=1e12

* solver
.option klu
