=====================================
Sense channel: design notes
=====================================

1. Failures met in the first cut
================================

Each failure below was met in simulation while the first cut was built. The cause is given,
then the fix.

1.1 Channel level
-----------------

Output sign
   The plan's diagram fed the ks-side top plate back from outn, which gives
   outp - outn = -6 (ks - sw). The ks side (hp, xp) is fed back from outp instead, so the
   port table's sign holds.

Operating point of the whole channel
   The top plates and the CMFB control only hold charge, so the first operating point failed
   with every node at NaN. Each channel bench sets ``rshunt`` to 1 Tohm, which leaks
   0.3 mV/ms from a 4.7 pF top plate.

Stress figure read 27 V
   The tdrive bleed was two long devices in series with their gates on en. The node between
   them floated and a gate edge kicked it to 27 V in one time step. The bleed is one 80 um
   device.

Supply resistance and the stress limit
   With 0.5 ohm in series with vdda, return current lifted vdda 20 uV above 3.6 V at ff_hot
   and every device from rail to rail read above the limit. The benches feed both rails stiff,
   as the decoupled rails of the chip are.

Raw file of 620 MB
   ngspice saved seven internal nodes of every PSP device. The channel bench saves only the
   hv terminals below the channel, listed at build time by ``benches/stress.py --save``.

Two co-simulated sequencers in one deck
   Icarus loads once in an ngspice process, and the second d_cosim instance got no ports. The
   two-channel benches (hold, wake) use the synthesised netlist for both sequencers.

1.2 Converter in the benches
----------------------------

Time step at the high-side turn-off
   ngspice stopped with "timestep too small" when the 4 mm PMOS turned off at 300 mA. 20 pF on
   the switch node, as the power devices' wiring gives, cured it.

Dead-time dip of 1.3 V
   The kit low side alone carried the dead-time current by MOS-diode conduction, and sw fell
   to -1.3 V at 350 mA. A freewheel diode holds the dip near -0.6 V, which the specification's
   swing assumes. The dip bench weakens it to reach -0.8 V.

Reversed current in the dead time
   With 1 mA at low-side turn-off the current still fell 4.3 mA in the 20 ns dead time, and sw
   rose to 3.604 V. The converter output is set so that the current stays positive through
   every dead time, which puts the lowest switched input near 3 to 6 mV. The gain bench covers
   0 to 150 mV from DC sources.

1.3 Noise estimate
------------------

Operating point of two stages
   A deck holding a track stage and a hold stage on one vdda node only converged through the
   transient fallback, which left the top plates at 0.2 V and the noise at 6 mV. The noise
   bench holds one stage and switches its phases with ``alter`` between the two analyses, so
   the second operating point starts from the first.

Integrated noise
   ngspice gives ``onoise_total`` as an rms voltage. Taking its root once more read 6 mV in
   place of 38 uV.

Weak DC paths
   With 100 Tohm from each top plate to its output, femtoampere leakage set the top plates. The
   bench uses 1 Gohm, which adds under 2 uV in the band that is integrated.
