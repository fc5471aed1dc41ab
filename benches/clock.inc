* ----------------------------------------------------------------------
* clock.inc  converter clock on vcore for benches
* ----------------------------------------------------------------------

* 1 MHz, 50%, 2 ns edges; the falling edge is the hold edge
vclk    clk_src  0  pulse(0 {vcore} 0 2n 2n 498n 1u)
rclk    clk_src  clk  50
