Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through the plan by hand, without simulation, and reported only faults they could show. A second reading of the plan added cases 14 to 16. The table keeps each case with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sense PMOS with its gate on the cathode sees 0.05 V of overdrive at the trip point at slow (hv \|Vtp\| 0.77 to 0.84 V, 1.0 V of excess bias), so the quench takes 2.4 to 3.9 ns.
     - serious
     - The cathode couples to the sense gate through a MIM, and a replica one threshold below VDDH biases the gate. The zero is taken again in every reset.
     - frontend at every corner (quench_ns, trip_ns, trip_mv). The 30-sample trip spread is not built yet.
   * - 2
     - With PULSE = DET and EN, the latched loop at power-up or after an avalanche while EN was low gives a pulse when EN rises.
     - serious
     - ARMED latch, set when a reset ends with EN high and cleared while EN is low. PULSE = DET and ARMED. A reset is also requested while EN is high and ARMED is low, which takes the first zero of the sense.
     - control bench (pulse_while_disarmed, arming_rst); count bench (a photon while EN is low, EN rising, EN toggled in a hold-off)
   * - 3
     - A reset fired on the DONE edge misses a second photon that trips the sense while the one-shot recovers, and the channel stays quenched.
     - serious
     - Level-sensitive request (DONE and EN and one-shot idle). The one-shot recovers within 0.3 ns.
     - channel bench, sweep of the second photon across the reset window (window_failures)
   * - 4
     - A model of quench plus reset reads about half the code-0 dead time, and a model that reads the channel's own dead time only compares it with itself.
     - serious
     - Dead time is the shortest spacing of two photons that both give a pulse, bisected in the channel deck. The model sums block figures.
     - channel bench (dead_time_ns). The model is not built yet.
   * - 5
     - At fast transistors, 1.32 V and the MIM high, the MIM and V_M alone spread the hold-off by 1.21 to 1.25, so codes 3 to 15 leave the 25% band once delay and leakage are added.
     - serious
     - Budgets for that crossing: V_M moves under 7%, mirror error under 2%, leakage under 1%, fixed delay under 0.5 ns, typical within 1% of 1600 ns / N.
     - holdoff at every corner. The passive crossings are not run yet.
   * - 6
     - A quench time taken at the breakdown level passes with no quench, because the avalanche alone brings the cathode within a few mV of it.
     - moderate
     - Quench time is taken at 0.1 V below breakdown.
     - frontend (quench_ns); planted fault quench_from_wrong_net
   * - 7
     - Clearing the sense output while its wide PMOS is fully on costs 7 to 13 pJ a count and takes power to 120 to 175 uW.
     - moderate
     - The gate is re-zeroed before the clear, and the clear current stays under 20 uA.
     - power bench (VDDH charge a count of each hv block)
   * - 8
     - The lv-to-hv shifter driven from 1.08 V has about 0.26 V of overdrive and takes 1.3 to 1.5 ns an edge.
     - moderate
     - hv set-reset latch with current-limited pull-ups.
     - frontend (rsth_rise_ns, rsth_fall_ns). The crossing ss, -20 C, 1.08 V and 3.6 V was run once in a scratch deck outside CI (0.87 ns); the other crossings are not run yet.
   * - 9
     - hv devices see up to 3.6 V, above their 3.3 V rating, and the models do not warn.
     - moderate
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS), the load gate at VDDL, and the peak stress printed.
     - frontend (hv_peak_v) at fast
   * - 10
     - The ramp capacitor must be empty after the shortest DET-low time, or the next hold-off is short.
     - minor
     - Discharge switch under 0.5 kOhm.
     - holdoff (repeat_ns)
   * - 11
     - A code change through 0000 inside a hold-off fires the reset at once.
     - minor
     - CODE is latched while DET is low.
     - holdoff (change_nz_ns)
   * - 12
     - An avalanche during the reset is zeroed in if the reset PMOS lets the cathode sag, and is then never quenched.
     - serious
     - Reset PMOS on-resistance under R_S / 5.
     - channel bench, reset-window sweep
   * - 13
     - A level-sensitive reset at code 0 can release the quench before the cathode is below breakdown.
     - serious
     - A fixed code-0 delay keeps the cathode below breakdown at least 0.5 ns before RST_H.
     - channel bench (quench_margin_ns)
   * - 14
     - The yield and counting rows compare pulses with SPAD firings, so a channel that never resets passes: later photons find the SPAD below breakdown and do not fire.
     - serious
     - A photon that finds the channel armed at least 16 ns after the last firing and does not fire is a miscount. The yield bench must see three firings.
     - tinquell.pulses and its tests; yield and count benches
   * - 15
     - The mirror followed the CODE pins while the ramp used the latched code, so a change of the pins to 0 inside a hold-off stopped the charge and hung the channel.
     - serious
     - The mirror switches its branches from the ramp's latched code (CODEQ).
     - holdoff (change_ns, a change from code 1 to 0 in the middle of the ramp)
   * - 16
     - At slow and code 0, DONE can still be high when the one-shot recovers, so a second reset starts and a held avalanche can be counted twice.
     - serious
     - RST ends only when W_RST has elapsed and DONE is low.
     - control bench (late_done_rst_ns, second_rst)
