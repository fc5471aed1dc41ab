==========================================
Sense channel: design review of the plan
==========================================

1. Result
=========

The plan was reviewed before any design work by reviewers who had no part in it and who were
given only the requirements and the plan. Each finding below was shown with a failing case,
fixed in the plan and built into the first cut. No limit was eased. The table lists the failing
case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A power stage at 54/42 duty overlapped the track with a dead time, so sw reached -0.6 V
       through a closed T-switch, or the hold sat in a dip.
     - serious
     - Converter drivers lag clk by 20 ns with 20 ns dead times; the track starts a blanking
       delay tb after clk rises; the hold edge stays at clk fall.
     - every bench's power stage; phasegen bench (tb at each corner)
   * - R2
     - With the series gates at vdda = 3.6 V and sw at -0.15 V, the sw-side oxide saw 3.75 V.
     - serious
     - T-switch and hold-node gates swing to vdrv, one PMOS threshold below vdda; wider series
       devices keep Ron·Cs under 2 ns at ss_cold.
     - row device_stress (channel bench); dip bench
   * - R3
     - An sw edge at 960 ns fell inside the valid window and settling read about 460 ns.
     - serious
     - With the R1 timing the valid window (900 to 1020 ns) holds no sw edge.
     - rows settling and hold_disturbance
   * - R4
     - A disturbance figure taken across one swing read 2.9 mV where the static error from
       6.4 fF of coupling was 6 mV.
     - serious
     - disturbance_mv compares the held output over the valid window with sw swinging against
       a run with sw held at its tracked level; the core layout keeps C(sw to xp, xn) under 1 fF.
     - row hold_disturbance (hold bench, two channels, one with the low side held on)
   * - R5
     - Ready rose while the output still held the autozero level and the error was read 0.9 us
       later.
     - serious
     - Ready rises one clk edge after run; error_pct is read at the ready edge.
     - rows wake_time and wake_error
   * - R6
     - Zero inductor current at the hold edge reversed at turn-off and sw flew to about 4.2 V.
     - serious
     - The converter load keeps the current positive through every dead time; inputs under
       2 mV come from DC sources through a source impedance.
     - channel bench stimulus and row device_stress; gain bench
   * - R7
     - The CMFB capacitors drifted to 0 V in power-down and the output common mode started at
       0.7 V.
     - serious
     - The CMFB capacitors are tied to vcm and vbcm while the bias is on and run is low.
     - wake bench, from zero charge and from power-down, printing the output common mode
   * - R8
     - With vdda ramping over 20 us after en, ready rose at 3 us over a dead output.
     - serious
     - The bias gives bias_ok, shifted to vcore and synchronised; run waits for it and both
       fall with it.
     - project row ramp_ready_valid (ramp bench, ss_cold)
   * - R9
     - With vdda up and vcore at 0 V, cross-coupled shifters powered up in either state.
     - serious
     - A vcore detector on vdda in each level shifter forces its output low.
     - project rows nocore_current and nocore_phi1 (nocore bench, ff_hot)
   * - R10
     - Dead-time substrate current collected onto the floating top plates breaks 3 mV at two
       parts per million.
     - serious
     - PMOS autozero switches in an n-well, so xp and xn touch no n+ junction; n-well rings
       around the outer T-switch devices.
     - layout review only; ngspice models no minority carriers, so no simulation covers it
   * - R11
     - The power-down budget left out the sequencer's clock power (about 0.17 uA).
     - minor
     - Itemised budget; the logic is simulated as its synthesised netlist on kit cells.
     - row powerdown_current
   * - R12
     - The aperture budget used Ron·Cs and missed about 20 ns of autozero loop lag.
     - minor
     - The budget uses the net sampling instant and allocates it to the function row.
     - row function; project row sampling_instant times the autozero switches opening, not
       the lag
   * - R13
     - The settling split ignored the 16 ns phi2 delay and the pole of its switch.
     - minor
     - tau at most 55 ns, refsw Ron·Cs at most 5 ns, 25 MHz loaded GBW at ss_cold.
     - row settling
   * - R14
     - A beta multiplier cannot hold its current within 25%.
     - minor
     - Constant-gm bias holding gm within 15%; slewing is checked at ss_cold, headroom and gain
       at ff_hot.
     - rows stability, settling and gain at those corners

2. Second round
===============

The landed first cut was simulated at its corners and at crossings of the ranges, and the
changed plan (one drawn core, coupling estimates, the well rail of the autozero switches, a CPU
budget for every bench) was reviewed again by a reviewer who had no part in it. No limit was
eased. The table lists each failing case with its fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At ss, -40 C, vdda 3.6 V, the autozero PMOS with its n-well on vdda and its gate at the
       0.15 V floor read 135 to 299 kohm, so the autozero never closed and the channel error
       reached 27.7 mV. The CMFB refresh PMOS read 3 to 9 Mohm.
     - serious
     - The autozero and CMFB PMOS switches sit in an n-well on vwell, a rail one PMOS threshold
       above vcm that the bias cell drives.
     - rows azsw_ron, refresh_ron and well_rail at vdda 3.0 and 3.6 V and vcm 1.45 and
       1.55 V; row function_cold_high_supply
   * - R16
     - At ss, -40 C, 3.6 V the stack node between xop1 and xop2 of the bias cell floated to
       -1.05 V and was kicked to -1.28 V after en, 3.81 V across xop1.
     - serious
     - ox and vn are tied to vss by a small NMOS while their stacks are off, and the pnp
       emitters are tied to vss in power-down.
     - row stress_cold_high_supply
   * - R17
     - In power-down at ff_hot vdrv crept to 3.53 V with the clamps on, so a -0.8 V dip put
       3.71 V from a clamp gate to its drain. Stress was judged on the channel bench only.
     - serious
     - vdrv is cut from vdda and pulled to vss in power-down. Stress is judged on the hold,
       dip, power-down and wake benches.
     - rows powerdown_vdrv, vdrv_powerdown (core), hold_stress, dip_stress, powerdown_stress,
       wake_stress
   * - R18
     - Nothing in the schematic coupled sw to the top plates, so the held disturbance read
       1e-6 mV and could not fail. The bench's sw reached only 3.38 to 3.41 V, and -0.46 V at
       ff_hot, unchecked.
     - serious
     - The core is one drawn cell with both T-switches, the array and their routes, and every
       bench simulates its extraction. The hold, dip and power-down benches fail unless sw
       reaches its dip and 3.6 V within 20 mV.
     - rows hold_disturbance (extracted core), coupling_sw_xp, coupling_sw_xn, hold_sw_low,
       hold_sw_high, dip_sw_low, dip_sw_high
   * - R19
     - A 10 um TopMetal2 sw strap over three xn units adds about 3.8 fF, which the core's own
       extraction would not see.
     - serious
     - A slotted vss plate on TopMetal2 covers the array and the top-plate routes inside the
       core, and the abstract keeps TopMetal2 out over the core.
     - core extraction (coupling rows)
   * - R20
     - The first cut's sign-off spent about 300 CPU-minutes on idle cores, against 240 for a
       30 minute run on 8 cores.
     - serious
     - A CPU budget for every bench, benches shortened before more is added. The channel,
       wake and power-down benches were shortened; four benches are still over their budget.
     - CPU table of the README; the four in signoff/pending
   * - R21
     - The noise bench read the sampled term at 43.4 uV, under 2kT/Cs, and replaced it by that
       constant, which dropped the OTA's autozero noise.
     - minor
     - The bench integrates the difference of the two autozero switch currents on a copy of Cs,
       which is the charge frozen when phi1e opens, and prints each term with no floor.
     - rows noise, noise_sampled and noise_hold
   * - R22
     - The loop bench took ib, vcm and vdrv from bench sources, its phases from behavioural
       sources, and its switches were a quarter of the cells' size.
     - minor
     - The loop bench uses the bias cell, the core, refsw, azsw, ota and cmfb themselves.
     - rows stability, cm_stability, vcm_buffer_stability
   * - R23
     - Five figures of the phasegen bench were printed and judged by nothing. The ramp bench's
       count of invalid reads was zero also when ready never rose. The start-up bench clamped
       its ramp case to zero.
     - minor
     - Rows for every printed figure, a count of reads with ready high, measured start-up
       times of the reference current and of vcm.
     - rows hold_node_release, track_after_reset, precharge_phases, idle_phases,
       powerdown_phases, ramp_ready_reads, startup, startup_vcm
   * - R24
     - The power-down current was measured from power-up only.
     - minor
     - The bench also measures it after an enable and disable cycle.
     - row powerdown_current
   * - R25
     - With en rising at some phases of clk, the transient stopped with a time step too small at
       the bias PNP 80 to 90 ns after a rising clk edge.
     - minor
     - The Schmitt trigger of the phase generator's enable filter had no capacitance on its
       nodes and stopped the solver as it snapped. A chain of a long inverter and two
       inverters takes the slow edge in its place, and the solver adds 1 fF from every node
       to ground.
     - wake bench with en at three phases, rows wake_time and wake_error
   * - R26
     - The stress measurement's reversed-order test repeated the first case, and an unknown
       subcircuit was skipped silently.
     - minor
     - A reversed-order case that can fail, and an unknown subcircuit is an error.
     - unit tests of the stress measurement
   * - R27
     - With en or bias_ok low since power-up, a falling rst_n left run and ready unknown in
       Icarus until a clk edge.
     - minor
     - rst_n clears each flop group in a branch of its own.
     - row logic_reset, copies with inputs set at declaration

R4 is now covered by row hold_disturbance on the extracted core, with the core's coupling rows
bounding C(sw to xp) and C(sw to xn). R10 is covered by the drawn core: the autozero switches
are PMOS, so xp and xn touch no n+ junction, and each outer T-switch device sits in a p+ ring
to vss inside an n-well ring to vdda. No simulation covers the substrate current itself,
because ngspice models no minority carriers.
