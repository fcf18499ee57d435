Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through the plan by hand, without simulation, and reported only faults they could show (cases 1 to 13). The first transistor-level channel was then read and simulated by three more reviewers, and the revised plan was read once more (cases 14 to 31). Cases 32 to 34 were found in our own runs. The table keeps each case with its fix and the run that now covers it.

In the last column a figure is named only where a row of signoff/tinquell.toml or signoff/crossings.toml holds it (row name first). A figure that no row holds is marked as printed only.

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
     - quench_time (frontend.quench_ns) and trip_point (frontend.trip_mv) at every corner. The 30-sample trip spread is a make target outside CI (sense-mismatch).
   * - 2
     - With PULSE = DET and EN, the latched loop at power-up or after an avalanche while EN was low gives a pulse when EN rises.
     - serious
     - ARMED latch, set when a reset ends with EN high and cleared while EN is low. PULSE = DET and ARMED. A reset is also requested while EN is high and ARMED is low, which takes the first zero of the sense.
     - disarmed_pulse (control.pulse_while_disarmed), arming_reset (control.arming_rst), counting (count.miscounts: a photon while EN is low, EN rising, EN toggled in a hold-off)
   * - 3
     - A reset fired on the DONE edge misses a second photon that trips the sense while the one-shot recovers, and the channel stays quenched.
     - serious
     - Level-sensitive request (DONE and EN and one-shot idle). The one-shot recovers within 0.3 ns.
     - reset_window (channel.window_failures) with window_points (channel.window_points), oneshot_recovery (control.recovery_ns)
   * - 4
     - A model of quench plus reset reads about half the code-0 dead time, and a model that reads the channel's own dead time only compares it with itself.
     - serious
     - Dead time is the shortest spacing of two photons that both give a pulse, bisected in the channel deck. The model sums block figures from its own frontend, control and holdoff runs. A photon that fires inside the reset pulse is held and counted when the pulse ends, so W_RST sets the reset cycle and the maximum count rate rather than the dead time, and a longer W_RST moves neither dead time.
     - dead_time (channel.dead_time_ns), model_agreement (model.dead_time_error_pct), model_max_rate (model_blocks.max_rate_mcps) and model_loss (model_blocks.loss_20mcps_pct). The planted one-shot resistor ten times too long fails model_max_rate.
   * - 5
     - At fast transistors, 1.32 V and the MIM high, the MIM and V_M alone spread the hold-off by 1.21 to 1.25, so codes 3 to 15 leave the 25% band once delay and leakage are added.
     - serious
     - Budgets for that crossing: V_M moves under 7%, mirror error under 2%, leakage under 1%, fixed delay under 0.5 ns, typical within 1% of 1600 ns / N. Superseded by case 19.
     - holdoff_code1 to holdoff_code15 at the three corners, and in signoff/crossings.toml at the four passive crossings
   * - 6
     - A quench time taken at the breakdown level passes with no quench, because the avalanche alone brings the cathode within a few mV of it.
     - moderate
     - Quench time is taken at 0.1 V below breakdown.
     - quench_time (frontend.quench_ns); planted fault quench_from_wrong_net
   * - 7
     - Clearing the sense output while its wide PMOS is fully on costs 7 to 13 pJ a count and takes power to 120 to 175 uW.
     - moderate
     - The gate is re-zeroed before the clear, and the clear current stays under 20 uA.
     - power (power.avg_uw) with power_counts (power.counts). The VDDH charge a count of each hv block is printed only.
   * - 8
     - The lv-to-hv shifter driven from 1.08 V has about 0.26 V of overdrive and takes 1.3 to 1.5 ns an edge.
     - moderate
     - hv set-reset latch with current-limited pull-ups.
     - reset_time (frontend.reset_ns) at the corners and in signoff/crossings.toml. rsth_rise_ns and rsth_fall_ns are printed only.
   * - 9
     - hv devices see up to 3.6 V, above their 3.3 V rating, and the models do not warn.
     - moderate
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS), the load gate at VDDL, and the stress printed device by device.
     - hv_stress (frontend.stress_v). The peak and its length (overshoot_v, overshoot_ns) are printed only.
   * - 10
     - The ramp capacitor must be empty after the shortest DET-low time, or the next hold-off is short.
     - minor
     - Discharge switch under 0.5 kOhm.
     - repeat_ns of the holdoff bench, printed only
   * - 11
     - A code change through 0000 inside a hold-off fires the reset at once.
     - minor
     - CODE is latched while DET is low.
     - code_change_to_zero (holdoff.change_ns), code_change_nonzero (holdoff.change_nz_ns)
   * - 12
     - An avalanche during the reset is zeroed in if the reset PMOS lets the cathode sag, and is then never quenched.
     - serious
     - Reset PMOS on-resistance under R_S / 5.
     - reset_window (channel.window_failures) with window_points (channel.window_points)
   * - 13
     - A level-sensitive reset at code 0 can release the quench before the cathode is below breakdown.
     - serious
     - A fixed code-0 delay keeps the cathode below breakdown at least 0.5 ns before RST_H.
     - quench_margin (channel.quench_margin_ns)
   * - 14
     - In the whole channel the 1 uA replica moves the 70 fF sense gate by only 14 mV/ns, so after the arming reset the gate sits 0.28 to 0.41 V above the replica. The trip point at 77 mV/ns is then 570 to 728 mV, and the first photon at slow trips only 24 mV before the end of its own fall.
     - serious
     - A wide zero replica at the same current density, its sink switched on from RST, and a long arming reset.
     - trip_point (frontend.trip_mv) and zero_error (frontend.zero_mv) on the first photon after EN, trip_point_armed (armed.trip_armed_mv) after 20 us armed. The 30 mismatch samples are a make target outside CI (sense-mismatch).
   * - 15
     - The front-end testbench hid case 14, because its 20 ns first reset and ideal replica current gave a good zero, and quench and reset time came from that testbench.
     - serious
     - The front-end testbench runs the whole channel, with the replica current taken from the mirror.
     - quench_time (frontend.quench_ns) and reset_time (frontend.reset_ns) on the first photon after EN
   * - 16
     - A quench to VSS couples 0.84 of the fall onto the sense gate, which then sits up to 0.6 V below VSS for the whole hold-off: 3.54 V across the sense PMOS at tt and 4.14 V at ss, -20 C, 1.08 V with VDDH 3.6 V. The peak measure missed it.
     - serious
     - A diode-connected hv NMOS under the quench NMOS stops the cathode about a threshold above VSS. The stress is the level held for longer than 1 ns.
     - hv_stress (frontend.stress_v) at every corner, and in signoff/crossings.toml at the crossings. The stress below VSS is gone, but the row is not met at fast and at the two crossings with VDDH 3.6 V, where the cathode sits about 25 mV above VDDH after the reset (an open item).
   * - 17
     - The sense is a latch rather than a Schmitt trigger: with the cathode back within 27 mV of VDDH, DET_H stays high until the reset.
     - moderate
     - Positive feedback that lowers the threshold once tripped, with release when the cathode is back within about 0.15 V of VDDH.
     - release_point (frontend.release_mv)
   * - 18
     - The trip point depends on the cathode slew, and a VDDH rise of 300 mV in 1 ns while armed gives a count with no photon at every corner.
     - moderate
     - Trip budget kept at 77 mV/ns, and no count from a 5% VDDH step.
     - supply_step (frontend.step_pulses) with its companion supply_step_photon (frontend.step_photon_pulses)
   * - 19
     - At ss, -20 C, 1.32 V with the MIM high every code is 25.4 to 26.7% long (code 1 2007.1 ns), because the threshold inverter's V_M rises 14.9% there and falls 14.0% at ff, 85 C, 1.08 V.
     - serious
     - The threshold is 3/8 of VDDL from an rhigh divider. A servo sets the header of the threshold inverters so that their replica switches at that level, so the other errors must stay under 3.3% together.
     - holdoff_code1 to holdoff_code15 in signoff/crossings.toml at the four passive crossings
   * - 20
     - The pulse tally took ARMED from the channel, so with PULSE and ARMED held low a yield waveform gave 3 firings, 0 pulses and 0 miscounts. A channel that never arms passed yield and count.
     - serious
     - The tally takes what it expects from the EN stimulus, never from the channel.
     - low_voltage_yield (yield.miscounts), counting (count.miscounts), link (link.symbol_errors); the tally's tests with ARMED and PULSE low
   * - 21
     - Rows that pass when their event did not happen: the reset-window sweep with no points, the power window with fewer counts, disarmed_pulse with a dead PULSE gate, second_reset without a late DONE.
     - serious
     - A companion row for each.
     - window_points (channel.window_points), power_counts (power.counts), pulse_armed (control.pulse_armed), late_done (control.late_done_ns)
   * - 22
     - 36 of 74 mutations of the measurement code survived its tests, a truncated waveform file was accepted, and an unknown counter output read as 0.
     - moderate
     - Tests with edges wider than the windows, both orders at window bounds, and the command line with known wrong answers. The stop time is checked and an unknown output fails.
     - pytest (tests/test_pulses.py and tests/test_waves.py, including a truncated file, an unknown counter output and the command-line paths). The mutation pass (make mutation, outside CI) records the slips that survive in doc/testing.rst.
   * - 23
     - The target that lists the open items fails on an empty list, so the whole test would fail on a clean sign-off.
     - minor
     - An empty list is accepted.
     - pytest (tests/test_make_pending.py)
   * - 24
     - Shortening the counter's window below the running clock count makes it wrap through 255 before the window ends.
     - moderate
     - A window ends once the clock tally reaches the window minus one or more, so a window cut below the clocks already run ends at the next clock.
     - counter_bench (counter_tb.failures) with counter_checks (counter_tb.checks)
   * - 25
     - The counter's reference tally starts at the rst_n rise, while the RTL counts from the synchronised release two clocks later, and no testbench exercises the gap.
     - minor
     - The reference model follows the synchroniser.
     - counter_bench (counter_tb.failures) and counter_reset (counter_tb.unknown_outputs)
   * - 26
     - A 20 us armed wait with a 10 ps step in a whole-channel deck is about 2 M points, about 3.7 h a run.
     - serious
     - The wait runs with a 1 ns maximum step.
     - CI run time, no row
   * - 27
     - A threshold that follows VDDL adds to the MIM where both run high (1.10 x 1.10 = 1.21), which leaves 3.3% for mirror error, leakage, offset and fixed delay. The worst crossing is ff, 85 C, 1.32 V with the MIM high.
     - serious
     - Error budget of 1% mirror, 0.5% leakage, 1% (6 mV) offset and 0.5% fixed-delay spread, and that crossing kept as a row.
     - holdoff_code1 to holdoff_code15 in signoff/crossings.toml at ff_hot_high
   * - 28
     - A clamp on the sense gate clips 35 fC a count, which the 16 uA sink needs 2.2 ns to remove against a 1.9 ns switch, so 70 to 90 mV stays on the gate.
     - serious
     - The cathode is clamped, not the sense gate.
     - zero_error (frontend.zero_mv)
   * - 29
     - The zero replica's own gate (about 100 fF) sets the zero's time constant at 0.7 to 0.8 ns, and at fast the switch closes for only 1.3 ns, leaving 15 to 95 mV.
     - moderate
     - Sink on from RST, switch closed for at least 2 ns, W_RST longer at fast where needed.
     - zero_error (frontend.zero_mv) at fast
   * - 30
     - With EN high through the supply ramp, ARMED keeps its power-up state (a pulse with no photon if it comes up set) and the first reset is a short one.
     - moderate
     - A supply-good pulse clears ARMED and forces the long reset.
     - counting (count.miscounts), with a second supply ramp under EN high
   * - 31
     - A photon held by the long arming reset gives one correct pulse when the reset ends, which a tally that waits for the end of arming would flag.
     - moderate
     - A firing while EN is high expects exactly one pulse.
     - counting (count.miscounts), with a photon inside the arming reset of the second supply ramp; the tally's tests
   * - 32
     - The yield and counting rows compared pulses with SPAD firings only, so a channel that never resets passed: later photons find the SPAD below breakdown and do not fire.
     - serious
     - A photon while EN is high, at least 16 ns after the last firing and after EN rose, must fire, or it is a miscount. The yield testbench must see three firings.
     - low_voltage_yield (yield.miscounts), counting (count.miscounts)
   * - 33
     - The mirror followed the CODE pins while the ramp used the latched code, so a change of the pins to 0 inside a hold-off stopped the charge and hung the channel.
     - serious
     - The mirror switches its branches from the ramp's latched code (CODEQ).
     - code_change_to_zero (holdoff.change_ns)
   * - 34
     - At slow and code 0, DONE can still be high when the one-shot recovers, so a second reset starts and a held avalanche can be counted twice.
     - serious
     - RST ends only when W_RST has elapsed and DONE is low.
     - second_reset (control.second_rst) with late_done (control.late_done_ns)
