* ----------------------------------------------------------------------
* harness.inc  supplies, reset, sequencer and loads around the channel
* ----------------------------------------------------------------------

* channel levels
.include ../cells/channel.spice
.include ../cells/gainstage.spice

* supplies
* Fed stiff, as the decoupled rails of the chip are. A series resistor let return
* current lift vdda 20 uV above the corner's 3.6 V, and every device from rail
* to rail then read above the stress limit.
vdda    vdda   0  {vdd}
vcore   vcore  0  {vcore}

* reset on vcore
vrst    rst_src  0  pwl(0 0 100n 0 102n {vcore})
rrst    rst_src  rst_n  100
ren     en_src   en     100

* channel and sequencer
xdut    ks sw outp outn clk_gated bias_en run bias_ok vdda vcore 0  channel

* next stage, 1 pF each side
cloadp  outp  0  1p
cloadn  outn  0  1p

* Top plates have no DC path while they hold, so every node gets 1 Tohm to ground.
.option rshunt=1e12
