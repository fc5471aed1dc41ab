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

Sampled term under kT/C
   The first bench read the voltage across Cs in the track, 43.4 uV at tt, under 2kT/Cs
   (45.5 uV), and replaced it by that constant. The voltage across Cs is not the charge that
   the hold keeps. The bench now integrates the difference of the two autozero switch currents
   on a copy of Cs, which is the charge frozen when phi1e opens, and it reads 56.7 uV at tt
   (noise bench, run of 2026-12-20, extracted core, other cells schematic). Summed device by
   device from the per-source noise of that run, 48.2 uV comes from the OTA, 27.5 uV from the
   two autozero switches and 11.5 uV from the T-switches. The passive switches read under
   2kT/Cs because the OTA's loop, not a single resistor, sets the top plate's bandwidth in the
   track, and the OTA's own noise takes their place. No constant enters the figure.

1.4 Terminal stress at the fast corner
--------------------------------------

At ff_hot vdda is 3.6 V, so any node that passes a rail while another terminal of the same
device sits on the opposite rail breaks the stress limit. The first cut read 4.5 V.

Long-L delay inverters in phasegen
   A sharp edge coupled most of its swing onto the lightly loaded output of a long-L inverter,
   which reached 4.5 V. The delays are RC sections of rppd and cap_cmim between short gates.

Phase outputs above vdda
   Every phase kicked about 57 mV above vdda at its edges. The phase logic runs on a local
   rail one PMOS threshold below vdda, with a floor rail for the inverted outputs, and en
   reaches it through a filter and a Schmitt trigger.

Floating stack nodes
   Inner nodes of series stacks (a four-high PMOS stack in the bias, NAND3 and NOR3 gates in
   phasegen) were kicked from -1.3 V to +3.8 V. Stacks were reordered so that the input that
   switches first sits at the rail, or replaced by two-input gates.

Level-shifter latch
   The cross-coupled PMOS gates of each lshift passed the rails by 0.4 V at every edge. The
   latch and its output stage were rebuilt on a local rail.

Bias enable clamps
   Clamping the core nodes to vss in power-down left one device a few microvolts over 3.6 V
   after any coupling while clamped. Power-down now opens the core loop with an NMOS under one
   resistor, and the bias logic, its checks and the vcm buffer run on an internal rail.

Bias reference below vss
   The bandgap reference dipped below vss at start-up. A cascode with its gate on vss and
   100 fF on its source hold it, and the start-up kick now ends on the reference.

OTA at enable
   The PMOS sources turned on before the tail, the fold nodes jumped to vdda and dragged the
   cascode bias to 3.75 V. 1 pF from vbpc to vdda holds it. In power-down the outputs are held
   low and cmc is tied to vbcm, so at enable the outputs only rise.

vbcm kicked to -0.48 V
   With the OTA inputs floating during the CMFB precharge, the outputs ran to 3.2 V and the
   first refresh dumped that charge into vbcm. phi1e is now high while the bias is on and run
   is low, so the OTA sits in unity feedback, and vbcm carries 1 pF.

vcm below vss at start-up
   The bias buffer coupled a lightly loaded vcm to -35 mV at 0.3 us. 2 pF on vcm at the CMFB
   holds it above 0.17 V.

Stress at the end of the supply ramp
   `signoff sim` of the channel bench at tt also ran the crossing vdd=3.6, and device_stress
   read 3.6044 V (limit 3.6 V) across drain and bulk of the OTA cascode xcpp, with the
   sequencer before and after its reset change (2026-12-21). The waveform puts it at 0.1 us,
   where vdda ends its 100 ns ramp at 3.6 V while outp is 4.4 mV below vss. No locked corner
   reaches this crossing, no fix has been tried, and it is listed in signoff/pending.

1.5 Accuracy after the stress fixes
-----------------------------------

First held samples off by 3 mV
   phi1e_b only falls to the 0.15 V floor, so the 2 um autozero PMOS ran at about 45 kohm and
   the autozero had not settled when it opened. azsw is 16 um wide (about 6 kohm), and the
   first-sample error at tt fell from 3.06 mV to 0.63 mV.

1.6 Blocks
----------

The blocks met these failures on their own benches before the channel was put together.

OTA common mode at ss_cold
   Bias branches cut to 2.5 uA with narrow diodes broke the mirror ratios through the
   narrow-width effect, and the output common mode sat 55 mV high. The tail, sinks and
   cascodes now use the same unit fingers as their diodes.

Bias start-up
   A net name shared by the start-up flag and a source collapsed the main loop; a strong kick
   overshot to 4x and raised bias_ok early; a keeper held the flag low; and a DC solution with
   both cores off existed with en high. The kicks are limited, each core has its own flag and
   off-state leak, and bias_ok also waits for vcm, so it no longer rises at 1.5 V on a vdda
   ramp.

Bandgap second state
   The bandgap behind vcm also has a state with both pnp off. A 5% shorter resistor on one
   side makes the loop leave it.

Sequencer netlist
   The Liberty pin order differs from the kit's SPICE order, write_spice does not connect
   supplies, and a port wired to a port became a 0 V source. Port stubs are generated from
   the kit's SPICE, supplies are added by the script, and an inserted kit buffer replaces the
   wire; the build fails if a source or an open pin appears.

Clock power in power-down
   2 ns edges on seven flop clock pins drew 0.49 uA at ff_hot. One buffer in front of them
   brings it to 0.34 uA.

1.7 Benches at the corners
--------------------------

Gate-level sequencer at ff_hot
   The wake bench stopped with a time step too small inside a kit clock buffer of the
   synthesised sequencer at ff_hot, so ready never rose. 5 fF wire estimates on its clock and
   enable inputs, as the supply and power-down benches already had, cured it.

Mismatch samples without an operating point
   Two of thirty offset samples found no operating point. The offset bench starts every node
   at 0 V and ramps the rails, which needs no operating point.

Wake from zero charge
   An operating point with the second channel's rails at 0 V did not converge. The wake bench
   starts from zero charge without one, and the power-down channel settles for 3 us before en.

Ready at the start of the wake bench
   Read from the wake bench's waveforms: starting every node at 0 V lets ready flick high for
   a few nanoseconds at t = 0 in the power-down channel, before the reset has cleared the
   flops, and on the zero-charge channel's rising vcore it reaches 0.3 V, below the logic
   threshold. The ready edge is therefore measured after en rises. Both outputs then rise one
   clk edge after run, with the held output already settled.

1.8 Drawn core
--------------

Minimum metal area in via stacks
   Stacked vias left lone 0.29 um pads on Metal3 and Metal4, 0.084 um2 against the
   0.144 um2 minimum (M2.d to M4.d). Via pads on Metal2 to Metal5 are 0.38 um.

TopMetal1 notch at the dummies
   The dummies' TopVia1 pads stood 0.12 um out of their vss tabs (TM1.b). The vias sit
   0.82 um inside the tab.

TopMetal2 slits over the array
   The kit's extra rules flag any 30 um solid square of TopMetal2, over the MIM too
   (Slt.c.TM2), and any slit edge longer than 20 um (Slt.b). Slits run in every gap between
   units, at most 19 um long, 0.5 um clear of the xp and xn metal and 1 um from TopVia2.

A planted fault that stopped the track bench
   The track bench first checked the core's own gate levels as preconditions, so the clamp
   fault stopped the run in place of failing a row. The bench checks only the stimulus that
   it applies, takes the time constant against the settled level of hp and reports the error
   against ks as a figure of its own.

Folded rppd read too long by LVS
   The enable filter's 200 um rppd, first folded 19 times, read 208.6 um in Magic's
   extraction, about 0.46 um more per fold than the kit's model. It is folded once, with two
   legs of 99.635 um, and reads 200.45 um.

Metal1 area of single-finger gates
   On the rail switch and the vcore hold device the gate via sat over the finger and left
   Metal1 bars of 0.075 and 0.088 um2, under the 0.09 um2 minimum (M1.d). The gate via sits
   off the finger.

Layout builds that ran together
   The kit's PCell library writes its preprocessed modules to TMPDIR under fixed names and
   deletes them afterwards, so two fault builds at once lost a module. Every layout build
   sets TMPDIR to a folder of its own under build/.

Metal5 beside the Cf plates
   The Cf bottom plates and the far row's vss plate are both wider than 10 um over a run of
   more than 10 um, so M5.f asks 0.6 um between them, and the DRC of ``signoff run`` does not
   report a smaller space there. The vss plate stands 0.6 um clear of the Cf plates, and the
   inner dummies of their row join it across their far edge.

1.9 Power-down of the T-switch drivers
--------------------------------------

vdrv pulled to vss in power-down
   The first fix for the clamp stress cut vdrv from vdda and pulled it to vss. The clamps were
   then off, a -0.8 V dip pulled the sw-side mid-node to -0.63 V, and it stayed there when sw
   rose, so 3.77 V (3.85 V at ff_hot) stood across the outer device. The rail switch's
   leakage also raised the power-down current from 0.38 to 0.78 uA at ff_hot. vdrv is held
   on vcore in power-down by a PMOS in the vdrv well, so the clamps stay on, and the rail
   switch is a 2 um by 1 um device whose leakage is a few nanoamperes.

Rail switch gate above vdda
   The inverter that drives the rail switch took en straight from the level shifter, and the
   edge coupled its output 91 mV above vdda at ff_hot. An RC filter of 100 kohm and 50 fF in
   front of it did not cure it on the extracted core, where the en route runs beside en_b
   (0.41 fF) and still lifted en_b to 3.69 V at ff_hot (wake and power-down benches, run of
   2026-12-20). The inverter's PMOS now hangs from enl, a diode-connected PMOS below vdda, so
   en_b idles about one threshold under vdda and its kick stays below 3.6 V.

Rail switch gate below vss
   With en_b at vss the phi1 route coupled each hold edge into it, 6 mV below vss at ff_hot,
   so 3.606 V stood from the rail switch's gate to its drain on vdda. The inverter's NMOS hangs
   from enfl, a diode-connected NMOS above vss.

Diode stretches without capacitance
   Each of those diodes only sources current, so the enf edge, coupled through the inverter's
   gate capacitance, pumped enl to 3.81 V and en_b to 3.75 V at ff_hot (power-down bench).
   enl and enfl each hold 100 fF to vss. A bench copy on the extracted core at ff_hot shows
   enl at most 94 mV under vdda and enfl at least -25 mV, when en falls and the inverter's
   NMOS is already off.

Gate of the enable inverter's PMOS below vss
   Each dip of sw to -0.8 V coupled enf 0.4 mV under vss through the route capacitance, and
   with its well on vdda the inverter's PMOS saw 3.6004 V from gate to well at ff_hot
   (power-down bench, run of 2026-12-20). That PMOS sits in an n-well of its own on enl.

1.10 Benches
------------

Operating point of the gate-level benches
   With the core's new drivers and the well rail, the benches that carry the sequencer as
   kit cells found no operating point at tt (gmin and source stepping both failed). Every
   channel bench starts from 0 V with the rails ramped in 100 ns and needs no operating point.

Converter started from 0 V
   With the high side on at the start, the first period's current reversed and sw reached
   4.2 V. The run starts in the dead time with the inductor current set.

sw short of 3.6 V
   The 4000 um high side dropped 0.2 V, so sw reached only 3.38 to 3.41 V. It is 100000 um
   wide with a 1 ohm gate drive, and sw reaches 3.6 V within 10 mV at 230 mA.

Dip depth across corners
   The freewheel diode followed the corner's temperature, so the dip ran from -0.46 to
   -0.71 V. The diode is held at 27 C, and its saturation current sets the dip at -0.6 V
   (hold) or -0.8 V (dip bench).

Current reversal at the start of the channel bench
   A reversal at 0.55 us put sw at 3.6001 V. The inductor starts at 110 mA.

Clock edge on a rising vcore
   A clk edge at t = 0, while vcore still ramped, pumped a flop node of the sequencer to
   1.30 V, and the first clk edge then stopped the run at ss_cold. The clock's first edge comes
   at 1 us.

Sequencer on kit cells in long runs
   The gate-level sequencer cost 1.7 times as much per time point as the RTL co-simulation and
   stalled at track starts at ngspice's default truncation tolerance. The RTL is used where
   the logic's current does not count, and the benches that keep the kit cells set the
   truncation tolerance to 1, as the co-simulation does.

Power-down current after a cycle
   After en falls the local rails of the shifters, the bias and the phase generator recharge
   through their diodes, and the current decays as about 1/t. At ff_hot it still read
   1.10 uA 4 us after the disable (1.46, 1.15, 0.94 and 0.79 uA in successive 0.5 us
   windows). The second current window of the power-down bench opened 9 us after the disable
   and read 0.67 uA there (run A). To shorten the bench it now opens 6 us after the disable,
   where it reads 0.84 uA at ff_hot against 0.81 uA after power-up (`signoff sim`,
   2026-12-20, extracted core).

Full scale of the channel bench
   The channel bench judged the error at each hold edge but never checked that the converter
   had ramped the input to full scale, so a slower ramp would have passed on a smaller range.
   It now fails unless the input at the last hold edge is within 5 mV of 150 mV (150.24 mV at
   ff_hot, `signoff sim`, 2026-12-20, extracted core).

1.11 Transient solver
---------------------

Schmitt trigger in the enable filter
   The enable filter's Schmitt trigger in the phase generator snapped with nothing but device
   capacitance on its output and its two stack nodes, and the run stopped there with a time
   step of 1e-20 s (wake bench at tt, 0.9 us after en). It stopped at the same instant with
   the trapezoidal method, a reltol of 1e-3, a gmin of 1e-10 or 50 iterations per step. With
   40 fF on the output and 15 fF on each stack node it still stopped at ff_hot. A long
   inverter takes the slow edge instead, since nothing else switches while en_slow crosses.
   Driving xhold as well, that weak inverter was kicked 0.43 V below vss at the hold edge
   (3.63 V across its PMOS at ff_hot), so it drives one inverter only and a third inverter
   gives en_b.

First clock edge into the clock shifter
   With the sequencer on kit cells, the first clock edge that the clock gate let through
   stopped the supply bench at tt at 3.0007 us, at the same instant with the trapezoidal
   method or a reltol of 1e-3. A charge tolerance of 1e-16 cured it but doubled the run time,
   and a gmin of 1e-10 cured it but not the Schmitt case. The solver adds 1 fF from every node
   to ground (cshunt), about the wire capacitance of the shortest route, so that no node of a
   regenerative loop is left without capacitance. It cured both cases at no cost in time.

Truncation tolerance
   A truncation tolerance of 7 for the co-simulated benches (xtrtol) saved a quarter of the
   settle bench's time, but in that run the power-down bench stopped at the start of a track
   at ff_hot, as it had at 7 before, and the wake bench 0.53 us after en. Both stay at 1.

Largest step
   A largest step of 5 ns in place of 1 ns stopped the supply bench at the start of a track at
   all three corners, and 20 ns in place of 5 ns stopped the wake bench at the enable edge at
   tt and ss_cold. The steps are back at their earlier values. KLU gives the same figures
   about 10% sooner and is kept in the channel benches.

What the stopped runs have in common
   Every stop names the bias cell's pnp xq1, but with ngspice's debug output on, the whole
   solution vector of the stopped no-vcore run (ff, -40 C, 3.0 V) is NaN, so xq1 is only the
   last device that the solver marks. Floating-point traps armed during the run stop in the
   PSP model's evaluation seconds before the stop as well as near it, so they do not single
   out a device. The pnp
   model with its base-resistance modulation taken out (a scratch copy of the kit's model)
   still stopped at the same instants, in that run and in a wake run at tt with a reltol of
   1e-3. The same run went through with any one of four small changes: a gmin of 1e-10, the
   trapezoidal method, 10 fF in place of 1 fF shunts, or a largest step of 10 ns (scratch
   runs of 2026-12-20). The stops are sensitive to the path the solver takes, and no change of
   the circuit was found that removes them.

Looser tolerances for run time
   Each run below is one bench at one corner with the extracted core and the other cells'
   schematics (`signoff sim` or a copy of a run folder, 2026-12-20).
   The runs are bound by the truncation error: 21% of the time points of the channel bench
   were rejected by it, and 30 iterations per step in place of 10 changed nothing. Looser
   settings were tried to bring the benches within their CPU budgets:

   - reltol 1e-3: the wake bench stopped at tt 3.07 us into the run, at the start of a track,
     and the channel bench at ff_hot 4.07 us into the run.
   - reltol 3e-4: the channel bench at ff_hot ran about a quarter sooner and met its rows. It
     was not tried further, as it also loosens the convergence of every held node.
   - abstol 1e-10 or 1e-7 with reltol 1e-3: the wake bench stopped at tt as before, and with
     1e-7 at 1.26 us.
   - xtrtol 3 (truncation tolerance of the co-simulated benches): the channel bench at tt ran
     23% sooner, gain at tt met its rows in 1.6 min, and the power-down bench at ff_hot (its
     own trtol at 3) in 3.6 min against 5.0, but the wake bench stopped at ss_cold 0.84 us
     after en, as the bias started.

   None of them holds at every bench and corner, so the settings stay as they were, and the
   benches were made shorter instead (section 1.13).

1.12 Mismatch
-------------

bias_ok never rose in some samples
   The offset bench's mismatch run in CI (30 samples at tt, run of 2026-12-20 at the commit
   that added the crossed-corner table) lost 5 samples, in which run never rose. In sample 5
   the current check's node y sat at 1.31 V after 8 us, with the reference current at its
   final value. The check tripped where the replica balanced xmc1, and only the drain voltage
   of xmc1 gave it margin, a few percent against the mismatch of small devices. xmc4 mirrors
   three quarters of the replica, so the check trips a quarter short of balance, and all 30
   samples measured (offset from -1.22 to 1.09 mV, mean and 3 sigma, `signoff sim` run of
   the same day).

1.13 Run time
-------------

The benches ran over their CPU budgets (architecture section 6) in run A. The runs are bound
by the truncation error at the clock edges: in the channel bench a period costs about 2,460
time points, of which about 600 fall within 12 ns of the hold edge, 450 within 10 ns of the
start of a track, about 600 at the clock's rising edge and the converter's four switching
edges, and 400 in the quiet stretches at the largest step. The wake, about
3.5 us from en to the first valid hold edge, is in every bench that reads a held output.
Looser solver settings stopped some runs (section 1.11), so the benches were made shorter:

- channel: four reads in place of seven, with the converter's current ramped over three
  periods so that they span about 10 to 150 mV (a bench of the power stage alone set the
  ramp at each corner). 3.5 min at ss_cold, against 6.9 min at tt with seven reads.
- wake: three wakes in place of four (zero charge at 585 ns of the clock period, power-down
  at 85 ns and at 335 ns). 5.2 min at ss_cold against 9.8 to 10.1 in run A.
- powerdown: the second current window 6 us after the disable in place of 9 us. 4.4 min at
  ff_hot against 5.1.
- ramp: ending after the read 0.9 us after vdda has reached its level, in place of 1.9 us,
  drops 1,560 of its 14,240 time points (11%), which leaves it over its budget (4.0 min at
  ss_cold), so the bench kept its length and its third read with ready high.

Each figure is one `signoff sim` run on 2026-12-20 with the extracted core, with two to five
other runs on the machine. hold (4.8 min), settle (2.5), supply (2.6), startup (1.7 with its
2 ns step) and nocore (1.3 with its 10 ns step) are within their budgets. gain (2.02 min at
tt, against 2), one offset sample
(1.2 min), ramp and powerdown are not: gain and offset read the first held samples after the
wake, which no bench can skip, ramp's 20 us ramp is the case of the design review, and
powerdown's cycle and second window are set by the 1/t recharge. They are listed in
signoff/pending.

1.14 Model bench
----------------

Checks on vectors that were not saved
   The first OTA deck of the model bench saved only the nodes of its AC and transient
   figures, so its operating-point checks named vectors that did not exist. ngspice only
   warned, and each check passed without testing anything. Every deck now saves what its
   checks read, and the bench fails a deck whose log reports a missing vector.

Noise source without an AC value
   The model's noise deck first named an input source with no AC value. ngspice skipped both
   noise analyses with a warning and left nothing to integrate. The input source carries
   ``ac 0`` and the deck sets its magnitude before each analysis.

Top plates that differ
   In the extracted core xp has 99.5 fF to vss and xn 78.1 fF. The input is single-ended (ks
   at 0 V, sw at minus the input), so each hold edge also steps the top plates' common mode,
   and the uneven parasitic turns part of that step into a differential output, 1.8 mV at
   full scale at ss_cold (model bench, 2026-12-20). A half circuit would miss it, so the model
   solves the charge of each top plate on its own, with the OTA's gain and the CMFB's common
   mode.

Path of the compiled sequencer
   In a clone under /tmp/runH the sweep deck stopped with "run was not high at the first hold
   edge", because ngspice lowercases the d_cosim line and could not open
   /tmp/runh/clone/build/sequencer.vvp (CI run of 2026-12-21). The other benches get the
   model by a relative path from signoff and were not affected. The bench now copies the
   compiled sequencer beside its decks and names it ./sequencer.vvp, and a unit test loads it
   from a folder with capitals.

1.15 Sequencer
--------------

Clock gate without a clear
   The kit's clock-gating cell (sg13g2_lgcp_1) has no clear. Put in place of the latch and
   AND as it is, it left clk_gated unknown in the reset test while clk was held high through
   the reset (16 unknown outputs). The cell is clocked by clk and rst_n, so in reset its latch
   passes the cleared en_meta and the gate stays shut. A unit test holds the synthesised gate
   and the Icarus model's latch to the same outputs over 4,000 random cycles.

Core too small for the power grid
   A core of 40 um a side failed in the flow's power grid, because the stock straps on the top
   metals need a wider core. The core is about 60 um a side.

Decap cells
   The kit's decap cells broke rule M1.b after placement, so the fill is filler cells alone.

Reset by an edge of the combined clear
   The flops were cleared on a falling edge of rst_n & en (the en synchroniser) and of
   rst_n & en & bias_ok (ok_meta, run and ready). With en or bias_ok low since power-up that
   clear was already low, so a falling rst_n made no edge, and in Icarus run and ready kept
   their power-up x until the first rising clk edge, or for as long as clk stayed stopped. The
   reset test had missed it, because every copy drove en and bias_ok at time 0 while rst_n was
   x, and that first fall of the clear cleared the flops. Copies that set their inputs at
   declaration read 78 unknown outputs (logic bench, 2026-12-21). The synthesised netlist clears
   by level and was not affected. One branch that tested rst_n, en and bias_ok together under
   three edges stopped Yosys (multiple edge-sensitive events for one signal). rst_n now has a
   branch of its own in each flop group, ahead of en or en & bias_ok, and the test reads 0.
   Yosys then mapped a clear gate for each flop (15 cells in place of 12), because abc took
   dfflibmap's inverter on every clear as a separate output. opt_merge after dfflibmap restores
   the 12 cells of the earlier netlist. A planted case that restores the edge-only clear on a
   copy of the RTL keeps the test honest. The channel bench at tt was run again to 6.92 us
   with the earlier and the mended model (2026-12-21). The sequencer's outputs had the same
   edges within the 2 ns time step, but ngspice took 15,009 time points in place of 14,934,
   and the figures of the co-simulating benches moved slightly in run H (sampling_instant at
   tt from 2.715 to 2.355 ns, function at ff_hot from 0.475 to 0.414 mV). The netlist's gates
   take their inputs in another order, and powerdown_current moved from 0.86497 to
   0.86505 uA. The routed block's slacks moved by at most 1.1 ps.

1.16 First wake
---------------

bias_ok falls once after en
   At the first wake from zero charge, bias_ok rose, fell for 0.2 to 0.3 us and rose again
   (wake bench, run E, every corner). At tt the phase generator's enable comes up 0.7 us after
   en and closes the precharge and autozero switches onto vcm, which dips from 1.49 to 1.25 V,
   below the check's tap at 1.34 V. bias_ok is high for good 0.9 to 1.1 us after en, and run
   waits for the third clock edge, at least 2 us after en, so no read is affected. The dip was
   left as it is, and the datasheet describes it.

2. Crossed corners
==================

Each block's shortest bench ran once, outside CI, at the crossings of the specification's
ranges that the three locked corners do not reach (`signoff sim` with a scratch configuration
that adds these corners, run of 2026-12-20 on commit 750be5d and the noise bench again after
its fix, extracted core, other cells schematic). The bias cell's current check changed after
this run (section 1.12), and the crossings were not run again. The passives and bipolars
follow the process (wcs with ss, bcs with ff) except in the last two crossings, and vcore
follows the process corner (1.08, 1.2 and 1.32 V). The table lists the crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 54

   * - Crossing
     - Process
     - vdda
     - Temperature
     - Result
   * - ss_m40_3v6
     - ss
     - 3.6 V
     - -40 C
     - noise found no operating point; nocore stopped (time step too small at 4.8 us)
   * - ss_85_3v0
     - ss
     - 3.0 V
     - 85 C
     - noise found no operating point
   * - ss_85_3v6
     - ss
     - 3.6 V
     - 85 C
     - noise found no operating point
   * - ff_m40_3v0
     - ff
     - 3.0 V
     - -40 C
     - startup stopped (time step too small at 3.5 us); nocore stopped (at 4.6 us)
   * - ff_m40_3v6
     - ff
     - 3.6 V
     - -40 C
     - every bench met its rows
   * - ff_85_3v0
     - ff
     - 3.0 V
     - 85 C
     - every bench met its rows
   * - tt_m40
     - tt
     - 3.3 V
     - -40 C
     - noise found no operating point
   * - tt_85
     - tt
     - 3.3 V
     - 85 C
     - noise found no operating point; startup stopped (time step too small at 13.1 us)
   * - ss_cold_bcs
     - ss, passives bcs
     - 3.0 V
     - -40 C
     - noise found no operating point
   * - ff_hot_wcs
     - ff, passives wcs
     - 3.6 V
     - 85 C
     - every bench met its rows

The benches were track and coupling (core), azsw (autozero and refresh switches, well rail),
loop (OTA, CMFB and vcm buffer), startup (bias), phasegen, nocore (shifters without vcore),
noise (the gain stage's operating points) and settle (the whole channel). Every figure that was
measured met its row. The worst were settling 205.1 ns at ss_85_3v0, the track time constant
1.15 ns at ss_85_3v0, the well rail 2.068 V at ff_hot_wcs (at least 2 V), the autozero switch
4.40 kohm at ss_cold_bcs, the vdrv rail 2.115 V at ss_cold_bcs (at least 2.0 V), the blanking
delay 61.3 to 101.2 ns, and the vcm buffer's phase margin 73.6 deg at ff_85_3v0.

Noise operating point at the crossings
   The drivers' enable stretches (enl, enfl) carry only leakage, and at six crossings the noise
   bench's operating point was not the biased stage. With 1 Tohm from every node to ground, as
   the loop bench needed at ss_cold, all ten crossings and the three corners find it, and the
   figures at the corners did not move (68.87 uV at tt). The worst crossing reads 78.9 uV at
   ff_85_3v0. The rows noise_typical_temperatures and noise_slow_crossings keep the crossings
   that `at` reaches, and signoff/crossed.toml keeps ss_cold_bcs, where the passives differ.

Solver stops in the start-up and no-vcore benches
   The start-up bench stopped with a time step too small at ff_m40_3v0 and tt_85, and the
   no-vcore bench at ss_m40_3v6 and ff_m40_3v0, each naming the bias cell's pnp as the runs of
   section 1.11 did. Run again with the bias cell of section 1.12 (`signoff sim` with `at`,
   2026-12-20, extracted core), the start-up bench met its rows at tt_85 (0.175 us, vcm
   0.535 us) and the no-vcore bench at ss_m40_3v6 (0.018 uA, phi1 0.057 V). Both still
   stopped at ff_m40_3v0. There the start-up bench went through with a largest step of 2 ns
   in place of 5 ns (a gmin of 1e-10 or the trapezoidal method stopped it sooner), and the
   no-vcore bench with 10 ns in place of 50 ns: 0.181 us, vcm 0.647 us, 0.0145 uA and phi1
   0.048 V. Both benches keep those steps. What the stops have in common is in section 1.11.
   Each of the four cases is a row with `at`: startup_typical_hot and
   startup_vcm_typical_hot on tt, the four rows ending in fast_cold_low_supply on ff_hot, and
   nocore_current_slow_cold_high_supply and nocore_phi1_slow_cold_high_supply on ss_cold.
