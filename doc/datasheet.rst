==========================================================
Inductor-current sense channel, IHP SG13G2: datasheet
==========================================================

1. Description
==============

The macro reads the inductor current of a single-inductor multiple-output converter from the
drop across its low-side sg13_hv power switch. It is a fully differential switched-capacitor
track-and-hold with a gain of 6. The channel tracks ks - sw while the low side conducts,
holds at the falling edge of the converter's clock, and keeps six times the held drop at its
outputs while the switch node swings from -0.6 V to 3.6 V. A small sequencer on the core
supply powers the channel up and down and raises ready once the held output is valid.

Each input samples onto 4 pF of cap_cmim through a T-switch of two series hv NMOS with a
grounded clamp on the mid-node. The top plates are autozeroed to the opposite outputs during
the track, and the charge moves onto 0.667 pF feedback capacitors at the hold edge, so the
OTA's offset is cancelled. The T-switches, their drivers and the capacitor array are drawn
as one cell, the core, and every figure below that names the extracted core was simulated on
its extraction.

The main figures at the three corners are listed below. Section 5 holds every row.

======================================  ==============  ==============================
quantity                                value           condition
======================================  ==============  ==============================
gain                                    6.011 to 6.015  0 to 150 mV input
input range                             0 to 150 mV     ks - sw
switch-node swing while holding         -0.8 to 3.6 V   ks, sw pins
sample rate                             1 MS/s          converter clock
settling to 0.5 % of full scale         191 ns          worst corner, from the hold edge
input-referred noise                    69 uV rms       tt, estimated from .noise
enable to ready                         3.9 us          worst corner
active current                          210 uA          tt, 1 MS/s
power-down current                      0.86 uA         ff_hot, 3.6 V, 1.32 V
core area                               44,346 um2      213.2 um by 208.0 um
======================================  ==============  ==============================

Every figure of this datasheet comes from run K (section 5), unless another run is named.

2. Block diagram
================

The diagram shows one side of the differential channel and the logic around it.

.. code-block:: text

               T-switch (phi1)        Cs 4 pF                 Cf 0.667 pF
    ks ──[outer]─m─[inner]── hp ───||─── xp ──┬──────────────||───────┬── outp
                 │clamp       │phi2          │   phi1e: xp-outp (PMOS) │
                vss          vss             ├─►┌─────────────────┐     │
    sw ──[outer]─m─[inner]── hn ───||─── xn ──┼─►│ folded cascode  ├─────┴── (x2)
                 │clamp       │phi2          │   │ OTA + SC CMFB   ├──────── outn
                vss          vss                 └─────────────────┘
    clk ──► sequencer (vcore) ──► lshift ──► phasegen ──► tdrive on vdrv (T-switch, phi2)
    en, rst_n ──► sequencer ──► lshift ──► bias (constant gm, start-up, vcm) ──► bias_ok
                      └──► ready                           dshift ◄── bias_ok

The blocks are listed in the next table. Each is one SPICE subcircuit in ``cells/``, and the
sequencer is SystemVerilog in ``rtl/sequencer.sv``.

=========  ==========================================================================
block      content
=========  ==========================================================================
core       the drawn cell: both T-switches, their drivers and vdrv rails, the array
tswitch    outer and inner series hv NMOS and the mid-node clamp, bodies on vss
tdrive     gate drivers of one T-switch on its vdrv rail, one hv threshold below vdda
holdcap    common-centroid cap_cmim array, Cs six units and Cf one unit a side
refsw      phi2 switch from a hold node to vss
azsw       autozero switch, hv PMOS in an n-well on the bias cell's well rail
ota        fully differential folded cascode with NMOS input
cmfb       switched-capacitor common-mode feedback, precharged while run is low
bias       constant-gm beta multiplier on rppd, start-up, vcm reference, bias_ok
lshift     vcore-to-vdda level shifter, forced low without vcore
dshift     vdda-to-vcore level shifter for bias_ok
phasegen   non-overlapping phases and the RC blanking delay on vdda
sequencer  power-up and ready logic on vcore, clocked by clk
=========  ==========================================================================

3. Ports
========

The macro has the ports below. Analog ports refer to vss, which is the substrate.

=============  =========  =======  ===========================================================
port           direction  domain   function
=============  =========  =======  ===========================================================
ks             input      analog   Kelvin source of the low-side switch
sw             input      analog   switch node, -0.8 V to 3.6 V
outp, outn     output     vdda     held output, outp - outn = 6 (ks - sw), common mode 1.5 V
clk            input      vcore    converter clock, 1 MHz, the falling edge is the hold edge
en             input      vcore    high enables, low powers down
rst_n          input      vcore    asynchronous reset, active low
ready          output     vcore    high while the held output is valid
vdda           supply              3.0 to 3.6 V
vcore          supply              1.08 to 1.32 V
vss            ground              analog ground and substrate
=============  =========  =======  ===========================================================

4. Operating conditions
=======================

Every figure of section 5 holds within the conditions below, except the device stress
listed in section 11. The three corners of sign-off are tt (3.3 V, 1.2 V, 27 C, typical
devices and passives), ss_cold (3.0 V, 1.08 V, -40 C, slow devices, worst-case passives) and
ff_hot (3.6 V, 1.32 V, 85 C, fast devices, best-case passives).

==========================  ===============================  =================================
condition                   range                            note
==========================  ===============================  =================================
vdda                        3.0 to 3.6 V
vcore                       1.08 to 1.32 V                   may be absent with vdda up only
                                                             while sw rests (converter not
                                                             switching)
temperature                 -40 to 85 C
clk                         1 MHz, 50 % duty, 2 ns edges
ks - sw                     0 to 150 mV                      while the low side conducts
sw                          -0.8 to 3.6 V                    -0.6 V in a dead time, -0.8 V in a dip
output load                 1 pF from each output to vss
converter gate timing       drivers 20 ns after clk,         low side on 40 to 520 ns after
                            20 ns dead time                  the rising edge of clk
==========================  ===============================  =================================

5. Electrical characteristics
=============================

The next table lists every row of the specification's limits and the project's own rows. Each
corner column holds the worst figure at that corner, with the rows' crossings of supply and
temperature (``at``) counted at the corner that they start from. The margin is the smallest
distance of any figure to its limit, in the unit of the limit. A blank cell is a corner at
which the row does not run. The offset and dip rows are stretch rows, which gate nothing.
Run K is ``make test`` in a fresh clone with an empty HOME at commit 373eb1a (2026-12-24), as
CI runs it, and all three configurations ended in SIGNOFF PASS. The tables of this section and
the plots are written from that run by ``doc/results.py`` and ``doc/plots.py``.

.. results isense begin

====================================  ===================  ==========  ==========  ==========  ========  ===================================================  =====
row                                   limit                tt          ss_cold     ff_hot      margin    source                                               run
====================================  ===================  ==========  ==========  ==========  ========  ===================================================  =====
function_tt                           <= 6.75 mV           0.45694                             6.2931    extracted core, other cells schematic                run K
function                              <= 6.75 mV           0.45694     0.43797     0.40173     6.2931    extracted core, other cells schematic                run K
device_stress                         <= 3.6 V             3.5991      3.599       3.5998      0.0002    extracted core, other cells schematic                run K
hold_disturbance                      <= 3 mV              2.0498e-07  5.1278e-07  8.1701e-08  3         extracted core, other cells schematic                run K
gain                                  >= 5.88 <= 6.12 V/V  6.0124      6.0105      6.0145      0.10551   extracted core, other cells schematic                run K
settling                              <= 400 ns            162.87      190.54      137.47      209.46    extracted core, other cells schematic                run K
noise                                 <= 150 uV rms        68.881                              81.119    extracted core, other cells schematic                run K
wake_time                             <= 5 us              3.9154      3.9153      3.9153      1.0846    extracted core, other cells schematic                run K
wake_error                            <= 1 %               0.0015078   0.004891    0.0012191   0.99511   extracted core, other cells schematic                run K
active_current                        <= 500 uA            209.66                              290.34    extracted core, other cells schematic                run K
powerdown_current                     <= 1 uA                                      0.86487     0.13513   extracted core, other cells schematic                run K
model_agreement                       <= 3 mV              0.028874    0.044238    0.042095    2.9558    model against extracted core, other cells schematic  run K
stability                             >= 60 deg            82.587      79.592      83.455      19.592    extracted core, other cells schematic                run K
cm_stability                          >= 45 deg            89.129      89.16       89.072      44.072    extracted core, other cells schematic                run K
startup                               <= 2 us              0.17599     0.3161      0.13062     1.6839    schematic                                            run K
logic_bench                           <= 0                 0                                   0         RTL, Icarus                                          run K
logic_reset                           <= 0                 0                                   0         RTL, Icarus                                          run K
flow_violations                       <= 0                 0                                   0         routed sequencer, OpenROAD                           run K
flow_derate                           >= 5 %               5                                   0         routed sequencer, OpenROAD                           run K
setup_slack_slow                      >= 0 ns              49.316                              49.316    routed sequencer, OpenROAD                           run K
hold_slack_slow                       >= 0 ns              0.3219                              0.3219    routed sequencer, OpenROAD                           run K
setup_slack_fast                      >= 0 ns              49.73                               49.73     routed sequencer, OpenROAD                           run K
hold_slack_fast                       >= 0 ns              0.1066                              0.1066    routed sequencer, OpenROAD                           run K
offset                                >= -8 <= 8 mV        -1.2171                             6.7829    extracted core, other cells schematic                run K
dip_disturbance                       <= 1 mV              5.7399e-07  2.8088e-07  4.6229e-07  1         extracted core, other cells schematic                run K
sampling_instant                      <= 10 ns             2.703       3.602       2.581       6.398     extracted core, other cells schematic                run K
function_cold_high_supply             <= 6.75 mV                       0.50363                 6.2464    extracted core, other cells schematic                run K
stress_cold_high_supply               <= 3.6 V                         3.6                     0         extracted core, other cells schematic                run K
ramp_ready_valid                      <= 0                             0                       0         extracted core, other cells schematic                run K
ramp_ready_reads                      >= 1                             3                       2         extracted core, other cells schematic                run K
nocore_current                        <= 1 uA                                      0.02256     0.97744   extracted core, other cells schematic                run K
nocore_phi1                           <= 0.3 V                                     0.030309    0.26969   extracted core, other cells schematic                run K
blanking_delay                        >= 50 <= 120 ns      79.973      92.426      68.134      18.134    schematic                                            run K
hold_edge_delay                       <= 10 ns             1.195       1.384       1.055       8.616     schematic                                            run K
series_lag                            >= 1 <= 3 ns         1.873       2.144       1.649       0.649     schematic                                            run K
break_before_make                     >= 1 ns              3.046       3.585       2.592       1.592     schematic                                            run K
break_before_make_track               >= 1 ns              3.352       3.939       2.816       1.816     schematic                                            run K
hold_node_reset                       <= 16 ns             6.603       7.658       5.737       8.342     schematic                                            run K
hold_node_release                     >= 1 ns              2.29        2.646       1.977       0.977     schematic                                            run K
track_after_reset                     >= 1 ns              5.676       6.611       4.808       3.808     schematic                                            run K
precharge_phases                      >= 1                 1           1           1           0         schematic                                            run K
idle_phases                           >= 1                 1           1           1           0         schematic                                            run K
powerdown_phases                      >= 1                 1           1           1           0         schematic                                            run K
hold_stress                           <= 3.6 V             3.5933      3.5921      3.5998      0.0002    extracted core, other cells schematic                run K
dip_stress                            <= 3.6 V             3.5933      3.5921      3.5998      0.0002    extracted core, other cells schematic                run K
powerdown_stress                      <= 3.6 V             3.5953      3.5953      3.5998      0.0002    extracted core, other cells schematic                run K
wake_stress                           <= 3.6 V             3.3         3           3.5998      0.0002    extracted core, other cells schematic                run K
powerdown_vdrv                        <= 3.4 V             2.7489      2.322       3.1698      0.23024   extracted core, other cells schematic                run K
hold_sw_low                           >= -0.62 <= -0.58 V  -0.60364    -0.60742    -0.59926    0.01258   extracted core, other cells schematic                run K
hold_sw_high                          >= 3.58 <= 3.6 V     3.5933      3.5921      3.5938      0.006213  extracted core, other cells schematic                run K
dip_sw_low                            >= -0.82 <= -0.78 V  -0.80057    -0.80534    -0.79446    0.014462  extracted core, other cells schematic                run K
dip_sw_high                           >= 3.58 <= 3.6 V     3.5933      3.5921      3.5938      0.006163  extracted core, other cells schematic                run K
powerdown_sw_low                      >= -0.82 <= -0.78 V  -0.79993    -0.79995    -0.7999     0.019901  extracted core, other cells schematic                run K
powerdown_sw_high                     >= 3.58 <= 3.6 V     3.595       3.595       3.595       0.005     extracted core, other cells schematic                run K
azsw_ron                              <= 10 kohm           2.2374      4.1464      1.5901      5.8536    schematic                                            run K
refresh_ron                           <= 50 kohm           14.376      25.372      10.596      24.628    schematic                                            run K
well_rail                             >= 2 V               2.1859      2.2754      2.0974      0.097392  schematic                                            run K
vcm_buffer_stability                  >= 60 deg            75.417      77.807      72.998      12.998    extracted core, other cells schematic                run K
startup_vcm                           <= 2 us              0.59024     0.9935      0.3652      1.0065    schematic                                            run K
noise_typical_temperatures            <= 150 uV rms        75.772                              74.228    extracted core, other cells schematic                run K
noise_slow_crossings                  <= 150 uV rms                    73.307                  76.693    extracted core, other cells schematic                run K
startup_fast_cold_low_supply          <= 2 us                                      0.18115     1.8188    schematic                                            run K
startup_vcm_fast_cold_low_supply      <= 2 us                                      0.64724     1.3528    schematic                                            run K
nocore_current_fast_cold_low_supply   <= 1 uA                                      0.014502    0.9855    extracted core, other cells schematic                run K
nocore_phi1_fast_cold_low_supply      <= 0.3 V                                     0.04751     0.25249   extracted core, other cells schematic                run K
startup_typical_hot                   <= 2 us              0.17494                             1.8251    schematic                                            run K
startup_vcm_typical_hot               <= 2 us              0.53753                             1.4625    schematic                                            run K
nocore_current_slow_cold_high_supply  <= 1 uA                          0.017636                0.98236   extracted core, other cells schematic                run K
nocore_phi1_slow_cold_high_supply     <= 0.3 V                         0.057647                0.24235   extracted core, other cells schematic                run K
noise_sampled                         <= 75 uV rms         56.689                              18.311    extracted core, other cells schematic                run K
noise_hold                            <= 60 uV rms         39.127                              20.873    extracted core, other cells schematic                run K
====================================  ===================  ==========  ==========  ==========  ========  ===================================================  =====

.. results isense end

The core's own rows are judged on its extraction alone. They are listed in the next table.

.. results core begin

===================  =========  ==========  ==========  ==========  =======  ==============  =====
row                  limit      tt          ss_cold     ff_hot      margin   source          run
===================  =========  ==========  ==========  ==========  =======  ==============  =====
coupling_sw_xp       <= 1 fF    3.5816e-06  1.3813e-06  4.3581e-06  1        extracted core  run K
coupling_sw_xn       <= 1 fF    0.00058277  0.00022529  0.012131    0.98787  extracted core  run K
track_time_constant  <= 2 ns    0.71321     0.75121     0.65544     1.2488   extracted core  run K
track_error          <= 100 uV  2.9676      1.957       4.1179      95.882   extracted core  run K
vdrv_enabled_max     <= 3.4 V   2.7073      2.2744      3.1382      0.26183  extracted core  run K
vdrv_enabled_min     >= 2 V     2.4991      2.1404      2.8192      0.14035  extracted core  run K
vdrv_powerdown       <= 3.4 V   1.2733      1.2286      1.3546      2.0454   extracted core  run K
===================  =========  ==========  ==========  ==========  =======  ==============  =====

.. results core end

The noise row was also run with slow devices at -40 C against fast resistors and capacitors,
which no locked corner reaches. The next table holds that run.

.. results crossed begin

========================  =============  ===========  ======  =====================================  =====
row                       limit          ss_cold_bcs  margin  source                                 run
========================  =============  ===========  ======  =====================================  =====
noise_slow_fast_passives  <= 150 uV rms  62.188       87.812  extracted core, other cells schematic  run K
========================  =============  ===========  ======  =====================================  =====

.. results crossed end

The settling of a full-scale step is plotted below at each corner.

.. image:: settling.png

The held output through one swing of sw is plotted below against the same channel with sw
held at its tracked level.

.. image:: hold.png

The noise of both phases, referred to the input, is plotted below. The estimate integrates
these spectra from .noise, because ngspice has no periodic noise analysis.

.. image:: noise.png

6. Timing of one period
=======================

The converter's drivers lag clk by 20 ns and add 20 ns of dead time, so every dip and swing
of sw falls in the hold and outside the valid window. The next table gives one period from a
rising edge of clk. The delays are the phase generator's, worst over the three corners of
run K, on the schematic.

==============  ==================================================================
time (ns)       event
==============  ==================================================================
0               clk rises, the hold continues
20 to 40        high side off, dead time, sw dips to -0.6 V
40              low side on, sw = -I Ron
68 to 92        blanking ends: phi2 falls, then phi1e and phi1 rise, the track starts
500             clk falls, the hold edge
501.1 to 501.4  phi1e falls and freezes the top-plate charge
502.7 to 503.5  phi1 falls and opens both T-switches
505.7 to 507.7  phi2 rises and ties both hold nodes to vss
520 to 540      low side off, dead time, sw dips to -0.6 V
540 to 1020     high side on, sw near 3.6 V
900 to 1020     output valid, read by the converter
==============  ==================================================================

The orders that keep the charge intact are listed below with their worst figures. The opening
of the autozero switches (sampling_instant) comes from the channel with the extracted core, and
the others from the phase generator's own bench. The track lags the input, so a ramping input
is held as it stood a few nanoseconds before clk falls, not at this instant.

=========================  ==============================================  ==============
order                      interval                                        run K
=========================  ==============================================  ==============
hold_edge_delay            clk falling to phi1e falling                    1.06 to 1.38 ns
series_lag                 phi1e falling to phi1 falling                   1.65 to 2.14 ns
break_before_make          phi1 falling to the clamp turning on            2.59 ns at least
break_before_make_track    clamp off to phi1 rising                        2.82 ns at least
hold_node_reset            clk falling to phi2 rising                      7.66 ns at most
hold_node_release          phi2 falling to phi1e rising                    1.98 ns at least
sampling_instant           autozero switches opening after clk falls       3.60 ns at most
=========================  ==============================================  ==============

7. Power-up and power-down
==========================

The sequencer switches the bias on as soon as en rises and synchronises bias_ok. Run rises at
the later of the third rising edge of clk after en and the synchronised bias_ok, and ready
rises one edge later, when the first held output is in its valid window. While the bias is on
and run is low, the CMFB capacitors are tied to vcm and the autozero switches are closed, so
the stage starts settled. The sequence is listed below with the worst figures of run K.

==========================  =======================================  ===================
step                        event                                    time after en
==========================  =======================================  ===================
bias on                     bias_en rises with en                    at once
reference current           within 10 % of its final value           0.32 us at most
vcm reference               settled                                  0.99 us at most
run                         third rising clk edge                    2 to 3 us
ready                       next rising clk edge                     3.9 us at most
==========================  =======================================  ===================

At the first wake from zero charge, bias_ok rises, falls for 0.2 to 0.3 us while the
precharge and autozero switches first close onto vcm and vcm dips below the level of its
check, and rises again. It stays high from 0.9 to 1.1 us after en in run K,
before the third clock edge, so run is not affected. The wake sequence from power-down is
plotted below.

.. image:: wake.png

Run and ready fall at once when en falls, rst_n is asserted or bias_ok falls. The bias turns
off with en, the phases stop with phi2 high and the clamps on, and the clock to the level
shifter is gated in the core domain. The power-down current is read from a transient 6 us
after en falls, with clk running and sw switching. With vdda up, vcore absent and sw at rest,
the level shifters are held low, phi1 stays below 0.06 V and the channel draws under 0.03 uA
(nocore rows). Without vcore the T-switches are not held off, so a switching sw drives the hold
nodes below vss and the gain stage's devices above 3.6 V.

8. Sequencer
============

The sequencer (``rtl/sequencer.sv``) runs on vcore and is clocked by clk. Its outputs are
listed below.

=========  ==================================================================================
output     behaviour
=========  ==================================================================================
bias_en    follows en at once, and is not cleared by rst_n
run        rises at the later of the third rising clk edge with en high and the second with
           bias_ok high, falls at once when en or bias_ok falls or rst_n is asserted
ready      rises one clk edge after run, falls with run
clk_gated  clk gated by the synchronised en, first pulse at the second edge with en high; a
           pulse under way when en falls runs to the falling edge of clk
=========  ==================================================================================

The channel benches co-simulate the RTL in Icarus through d_cosim, and the current benches
use the netlist that Yosys synthesises from the same file on the kit's standard cells. In both
views rst_n clears every flop whatever the levels of en and bias_ok. The netlist takes the
kit's clock-gating cell (sg13g2_lgcp_1) with its clock held low in reset, and the Icarus model
a latch with a clear and an AND. A unit test runs both under the same 4,000 random clock cycles
and requires equal outputs at every nanosecond.

The testbench (``benches/sequencer_tb.sv``) compares bias_en, run, ready and clk_gated with a
reference model 1 ps after every change of an input or an output. A reset that comes during
a gated pulse may cut it or let it finish. Inputs never change on a clock edge, and the
nearest change is 10 ps away from it. The nine states of the reset group are idle, en high
before its first edge, one and two edges after en, run alone, run and ready, en synchronised
with bias_ok low, bias_ok one edge after it rose, and en rising during reset. The cases are
listed below.

===============  =====  ===================================================================
group            cases  content
===============  =====  ===================================================================
en phase         44     en rising and falling at 40 phases 25 ns apart and 10 ps either
                        side of both clk edges
bias_ok arrival  48     bias_ok a period before en, in the same period, and one to six
                        edges after en, at six phases
bias_ok drop     90     bias_ok falling before the first edge, in synchronisation, under
                        run and under ready, low for 40 ns or about one or three periods
en drop          56     en falling in seven states at four phases
reset            108    rst_n asserted in nine states at four phases, with three releases
clock stop       48     clk held high or low for 5 us in six states, with en, bias_ok or
                        rst_n falling and returning meanwhile
random           400    16 steps each from a fixed seed
===============  =====  ===================================================================

The reset test (``benches/sequencer_reset_tb.sv``) powers up 96 copies of the sequencer with
unknown flops, covering en and bias_ok high or low, clk held low, held high or running, a
reset from power-up or after 2.3 us, and resets of 0.2 and 3.7 us. Half of the copies drive
their inputs from x at time 0, and half set them at declaration, so that rst_n falls onto
levels of en and bias_ok that have held since power-up. A copy of the second half must still
hold its power-up x when rst_n falls, unless its clock has already run. Each copy is then
enabled and driven by 40 random steps, and every x or z on an output after its rst_n has been
low is counted.
Both benches fail if their stimulus misses a state that it must reach. A planted fault that
raises ready on the same edge as run is caught by the testbench.

The sequencer is placed and routed by the kit's stock OpenROAD flow (``flow/run.sh``) on a
100 um by 100 um die with a core of about 60 um a side. It is timed at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on cells and nets, clock
uncertainties of 0.2 ns (setup) and 0.05 ns (hold) and the kit's clock-tree limits. The
asynchronous inputs en, bias_ok and rst_n are bound to 50 ns, 5 % of the period, which sets
the worst setup slack. LVS of the routed block is not run, because the flow's LVS step fails
as installed. The flow's figures are rows of section 5.

9. Model
========

The Python model (``model/channel.py``) gives the held output from the DC levels of ks and sw
a given time after the hold edge. The model bench fits its parameters at each corner from
block runs on the same netlists as the other benches, then runs the transistor channel at
DC inputs from 0 to 150 mV in steps of 25 mV and compares the two 400 ns after each hold
edge. Its terms are listed below. ``doc/model.rst`` describes how each parameter is measured.

====================  ===========================================================================
term                  equation
====================  ===========================================================================
charge transfer       each top plate keeps its charge while its hold node falls to vss, with
                      dop - don = A0 (dxn - dxp) and dop + don = 0, solved side by side
gain, symmetric form  G = (Cs/Cf) / (1 + (Cs + Cf + Cp)/(A0 Cf))
offset                Vaz + Vinj, the autozero residue and the injection of the opening switches
switch-node coupling  G (C(sw to xn) - C(sw to xp)) dsw / Cs
settling              slew at SR, then e(t) = e1 exp(-t/tau), tau = 1/(2 pi beta GBW) + Ron Cs
noise                 sqrt(2kT/Cs) for kT/C, sqrt(vs^2 + vh^2) in all from .noise
====================  ===========================================================================

The fitted values at each corner of run K are given in the next table. Capacitances are the
means of the two sides, and the last line is the row model_agreement.

.. results model begin

=========================  ======  ===========  ===========  ===========
term                       unit    tt           ss_cold      ff_hot
=========================  ======  ===========  ===========  ===========
Cs                         fF      4019.4       4415.3       3623.3
Cf                         fF      668.7        734.68       602.67
Cp, top plate to the rest  fF      206.89       204.43       212.01
C(sw to xn)                fF      0            0            0
A0                         V/V     3910.2       4039.4       3790.6
GBW, real load             MHz     44.069       38.727       51.858
SR, outp - outn            V/us    23.098       17.322       29.554
Ron of phi2                ohm     267.06       245.42       276.26
tau                        ns      27.51        31.036       23.601
Vaz, output                mV      -1.3842e-06  -2.1119e-07  -6.7125e-07
Vinj, output               mV      0.055433     0.037185     0.082299
kT/C, input                uV rms  45.409       38.185       52.244
vs, sampled, input         uV rms  56.332       46.687       64.974
vh, hold, input            uV rms  39.047       33.773       43.522
gain, 0 to 150 mV          V/V     6.0128       6.0111       6.0149
model against transistors  mV      0.028874     0.044238     0.042095
=========================  ======  ===========  ===========  ===========

.. results model end

The extracted core holds no capacitance from sw to either top plate, so the coupling term is
zero on the extraction. At full scale, the difference of the two top plates' parasitics adds
about 2 mV to the held output, and the finite A0 takes about 1.7 mV off it, so the model
solves each plate on its own. The held output of the transistors and the model is plotted
below against the input, with its difference from six times the input.

.. image:: transfer.png

Three records that are too long for CI use the model at the parameters fitted at each corner:
the linearity at 1,000 inputs (``doc/model_linearity.rst``), the spectrum of a slow ramp
(``doc/model_spectrum.rst``) and the two-point calibration of gain and offset
(``doc/model_calibration.rst``). Each is a make target and names its runs.

10. Layout of the core
======================

The core is drawn by ``layout/core.py`` on the kit's PCells and measures 213.2 um by
208.0 um (44,346 um2, reported by ``signoff run signoff/core.toml`` in run K, not judged). It
passes DRC with no error and LVS against ``cells/core.spice``. ks and sw enter on one edge
into the two T-switches, which mirror each other about the axis of the array. The top plates
leave the array on TopMetal1 from its far edge, and a vss plate on TopMetal2 covers the array
and the top-plate routes, so the extracted coupling from sw to either top plate is at most
0.012 fF against the limit of 1 fF. The drawn cell is plotted below.

.. image:: core_layout.png

11. Listed misses
=================

Every row of section 5 is met in run K, and the planted faults are caught. Two items stay
open in ``signoff/pending``, where CI prints them. They are listed below with their best
figures.

==========================  ==========================================================
item                        state
==========================  ==========================================================
cpu_budget                  four benches take more CPU time at one corner than
                            architecture section 6 allows: powerdown 4.4 min against 3,
                            ramp 4.0 against 3, gain 2.02 against 2 and one offset
                            sample 1.2 against 1 (``signoff sim``, 2026-12-20)
stress_typical_high_supply  device_stress reads 3.6044 V against 3.6 V with typical
                            devices at 27 C and vdda 3.6 V, across drain and bulk of
                            the OTA cascode xcpp, where vdda ends its 100 ns ramp
                            while outp is 4.4 mV below vss (``signoff sim`` of the
                            channel bench at tt with vdd=3.6, 2026-12-21), a crossing
                            that no locked corner reaches; no change has been tried
==========================  ==========================================================

Three ways were tried to bring the four benches within budget, and each is recorded in
``doc/design_notes.rst``, sections 1.11 and 1.13. Looser truncation tolerances and larger
steps stopped runs of other benches. Looser reltol and abstol stopped runs at the start of a
track or at the bias start. Shorter stimuli brought channel and wake within budget, but gain
and offset must wake for 3.5 us before their first read, the ramp bench's 20 us ramp is the
case of the design review, and the power-down bench's second window is set by the 1/t
recharge.
