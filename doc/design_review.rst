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
     - row function; project row sampling_instant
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
