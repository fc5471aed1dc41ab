* ----------------------------------------------------------------------
* clock.inc  converter clock on vcore for benches
* ----------------------------------------------------------------------

* 1 MHz, 50%, 2 ns edges; the falling edge is the hold edge
* The first rising edge comes at 1 us, once vcore is up. An edge at 0, while
* vcore still ramped, pumped flop nodes of the sequencer above the rail, and
* the first clock edge at ss_cold then stopped the run with a time step too small.
vclk    clk_src  0  pulse(0 {vcore} 1u 2n 2n 498n 1u)
rclk    clk_src  clk  50
