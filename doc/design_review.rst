Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through the plan by hand, without simulation, and reported only faults they could show (cases 1 to 13). The first transistor-level channel was then read and simulated by three more reviewers, and the revised plan was read once more (cases 14 to 31). Cases 32 to 34 were found in our own runs. The channel with quench, sense and reset drawn, the model and the counter were then read and simulated by four more reviewers, and the plan revised for their findings was read once more (cases 35 to 60). A review of the fixes then read the netlists and ran the open cases one bench at a time on the extracted front end, and found their causes (cases 61 to 70), and a review of the plan revised for those found five more (cases 71 to 75). The table keeps each case with its fix and the run that now covers it, or the open item in signoff/pending that carries it.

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
     - reset_window (window.window_failures) with window_points (window.window_points), oneshot_recovery (control.recovery_ns)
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
     - reset_window (window.window_failures) with window_points (window.window_points)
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
     - window_points (window.window_points), power_counts (power.counts), pulse_armed (control.pulse_armed), late_done (control.late_done_ns)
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
     - A supply-good signal clears ARMED and forces the long reset. It is now the level detector of case 41.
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
   * - 35
     - The hold PMOS (2.2 kOhm, on for 3.5 to 4.2 ns after RST_H falls) fights the quench when an avalanche lands in that window. At ff, 85 C, 1.08 V, VDDH 3.0 V, V_EX 2.0 V the cathode stalls at 1.21 V, above the 1.0 V breakdown, and at code 0 the next reset comes before the hold lets go, so the SPAD is never quenched.
     - serious
     - The hold driver's last stage is a NAND of its delay line and DETB_H, so the hold lets go as soon as the sense trips. The reset block has a DETB_H port.
     - window_quench (window.window_slow_quenches) with window_fired (window.window_fired) at every corner and crossing; reset_window (window.window_failures) with window_points. The crossings with 1.0 V of excess bias that were open met it once the kick dummy replaced the 2.2 kOhm hold (case 62).
   * - 36
     - A photon held by the reset avalanches through the reset PMOS for the whole pulse, about 1.7 mA: about 7 pC in a normal reset and 35 to 130 pC in the arming reset.
     - moderate
     - The held charge is printed and held to 10 pC for a normal reset. The arming reset's blind and recharge phases are not built.
     - held_charge_reset (window.held_charge_pc) at every corner and crossing. Open: held-charge-arming, and crossings:spec:held_charge_reset at three low-VDDH crossings, in signoff/pending.
   * - 37
     - The 3.708 V hv stress at fast was a latch slip, not a limit: SETB and RESB were held only by weak PMOS, and the RESB track between SETB and Q let Q kick RESB to 3.73 V for about 4 ns.
     - serious
     - Each latch input has a keeper PMOS that its own inverter turns off once a pulse pulls the input low. SETB and RESB share a track between the VSS and VDDL tracks, and the coupling from Q to RESB fell from 3.65 to 0.28 fF. The out-of-reach record was withdrawn.
     - hv_stress (frontend.stress_v) and hv_stress_rail (frontend.stress_rail_mv) at every corner and crossing. The latch now holds at most 3.605 V, and hv_stress stays open at 3.637 V on the sense's clear node (tinquell:spec:hv_stress in signoff/pending).
   * - 38
     - The trip and release rows read mostly lag: the release point is 138, 105 and 91 mV at returns of 0.5, 1.5 and 2 mV/ns at fast.
     - moderate
     - A static bench walks the cathode at 0.25 mV/ns with EN low. The keeper stack is 0.3 um wide, which centres the static release at about 145 mV.
     - static_release (static.release_mv) at every corner and crossing. static_trip (static.trip_mv) is about 180 mV against 300 to 500 mV, open after four recorded attempts (doc/attempts/static-trip-1.rst to -4.rst).
   * - 39
     - The frontend bench's EN-low release probe held a latched SPAD at ff, 85 C, 1.08 V, VDDH 3.0 V, V_EX 2.0 V and printed its figures anyway.
     - moderate
     - The probe prints an error and no figure unless RST_H and FIRED stay low through it and each edge falls in its own part of the walk.
     - release_point (frontend.release_mv), which fails when the probe prints no figure
   * - 40
     - The crossings that threaten the front end most were missing, and the zero error was 34.6 mV at ss, -20 C, 1.08 V, VDDH 3.0 V, V_EX 2.0 V.
     - serious
     - Both low-VDDH crossings with 2.0 V of excess bias are corners of signoff/crossings.toml. The zero after a held photon relaxed through a 12 kOhm switch, now 1.5 um wide with a dummy of 1.05 um.
     - release_point, zero_error, static_trip, static_release, the window and held-charge rows in signoff/crossings.toml; zero_error 27.7 mV at ss_cold_low_vex2 (sense runs before the merge)
   * - 41
     - The supply-good RC (about 10 ns) never fires on a real supply ramp.
     - serious
     - A level detector on VDDL and VDDH with hysteresis (spice/supply.spice) holds EN and PULSE low and clears the RST latch until both supplies are good, and then lets the long arming reset start.
     - supply_vddl_rise, supply_vddh_rise and their hysteresis rows (supply bench), poweron_early_pulses, poweron_armed_pulses and poweron_zero (poweron bench, 10 us ramps in both orders). The 100 us ramps are make poweron-slow, not run yet (signoff/pending).
   * - 42
     - The threshold servo is a feedback amplifier whose stability and start-up were shown only in a scratch run.
     - serious
     - A loop-gain bench breaks the loop at the OTA input with a 0 V source and injects in .ac.
     - servo_phase_margin (servo_loop.servo_pm_deg) and servo_gain_margin (servo_loop.servo_gm_db) at three corners and seven crossings, servo_startup (servo_loop.servo_settle_us)
   * - 43
     - The hold-off margin at the crossings is smaller than mismatch. Code 15 at ss, -20 C, 1.32 V with the MIM high is 130.12 ns against 133.33 ns (2.4%), with a sigma of 1.5% over 10 samples, because the hold-off is VDDL times the MIM within 0.6%.
     - serious
     - The threshold comes from a fixed reference instead of VDDL, so that the MIM alone spreads the hold-off.
     - open: reference in signoff/pending
   * - 44
     - The model's cycle uses the one-shot alone, while in the channel the reset lasts until DET falls (RST 4.90 ns against W_RST 2.94 ns at tt), so its maximum rate is 29% high at tt.
     - serious
     - The reset end comes from a front-end block run, and a row compares the model's cycle with the channel's.
     - open: model-cycle in signoff/pending
   * - 45
     - model_agreement mostly compares the channel with itself, since 2.46 of the 3.53 ns of the block sum come from a deck that is the whole-channel rig.
     - serious
     - A front-end block bench with RST from a pin through a source impedance, with no control or ramp.
     - open: model-block-bench in signoff/pending
   * - 46
     - The 0-symbol error is not a worst case. A seeded Monte Carlo of the model's own rules gives 1.25e-3 to 2.0e-2 at 10 to 40 photons in the preceding 1, against the model's 1.7e-4.
     - serious
     - Long symbol streams that carry held photons, traps and the hold-off across every window boundary.
     - open: model-symbol-stream in signoff/pending
   * - 47
     - Six of eight slips planted in the model pass its tests, a doubled held window among them. The threshold spread and trip point are typed in from a slow run, and codes 1 to 15 are never modelled.
     - moderate
     - Known answers with a held window and afterpulsing together, spread and trip read from the corner's runs, the codes modelled, a mutation pass over the model.
     - open: model-tests in signoff/pending
   * - 48
     - The sense matching of the plan was not drawn: zero-replica blocks 14 to 30 um from the sense units, dummies as islands, the VBN mirror split over 33 um, and SG's riser unshielded across four tracks.
     - serious
     - XMBN is drawn beside XMN and SG crosses on Metal5 over a Metal4 VSS shield. The dummies are in the schematic. The interdigitated diffusion is not drawn.
     - doc/layout.rst; the 30-sample record doc/sense_mismatch.rst. Open: sense-interdigitation in signoff/pending.
   * - 49
     - The wires between blocks are capacitors to ground only, while 3.1 fF from DETB_H to IREP gave 344 mV of zero error in the drawn sense. No drawn cell joins the blocks.
     - serious
     - A top cell with IREP and ILSB shielded, extracted with the blocks.
     - open: layout-top in signoff/pending
   * - 50
     - The reset's recharge current left XMRST through four 0.2 um Metal2 exits onto a 0.3 um cathode track: 5.9 mA peaks against 0.6 mA a line and 0.4 mA a via.
     - moderate
     - The drains rise on 0.4 um Metal2 with doubled Via1 and Via2 to a 0.6 um Metal3 cathode line over the PMOS row.
     - doc/layout.rst, DRC and LVS of signoff/frontend.toml
   * - 51
     - layout/rules.py passed an empty GDS, the planted layout fault removed every gate contact at once, and the KLayout LVS reference took the dummies from the drawing script.
     - moderate
     - The rule checks fail a block with no N+ area, no tie or no metal. The fault removes one gate contact of the quench. The dummies are in the schematic. make antenna runs the kit's antenna deck.
     - tests/test_rules.py, the layout [[fault]] of signoff/frontend.toml (lvs), make antenna recorded in doc/layout.rst
   * - 52
     - The channel draws 115 uW at typical, of which the reset takes 61 uW (1.19 pC a count in its own gates, driver and latch), the sense 31 and the ramp 10.
     - moderate
     - A smaller reset PMOS and driver, no crowbar in the hold delay, pulsed pull-ups, the ramp's replica current cut, the sense crowbar trimmed, with an aim of 80 uW.
     - open: power-80uw in signoff/pending
   * - 53
     - With the quench kept working early in the arming reset, a photon 10 ns after EN rises is quenched while ARMED is low and gives no PULSE, while the tally expects one.
     - serious
     - The arming reset gets a blind phase and a recharge phase, and the tally expects no pulse in the first and one in the second. Not built.
     - open: count-blind-window in signoff/pending
   * - 54
     - With VDDH up and VDDL still ramping, the level clear of the reset latch is gated by an lv signal at 0 V, so with the latch set the reset PMOS holds an avalanche at 1.71 mA for most of a slow VDDL ramp.
     - serious
     - A supply clear in the reset pulls RESB low from VDDH alone while VDDL is under about 0.7 V, so RST_H stays low and the load quenches.
     - held_charge_supply (held.held_supply_pc) with held_firings at every corner and crossing; poweron_early_pulses with VDDH first
   * - 55
     - CI was already 23.8 minutes, and 100 us ramps and 30-sample runs would add about 150 CPU-minutes.
     - serious
     - 100 us ramps and 30-sample runs are make targets with recorded results, one 10 us ramp a supply order runs in CI, and the reset-window sweep left the channel bench for a bench of its own.
     - the CI time given in the README. Open: ci-time in signoff/pending.
   * - 56
     - At ss, -20 C, 1.08 V, VDDH 3.0 V, V_EX 2.0 V a photon held by a normal reset carries about 10.9 pC.
     - moderate
     - The reset PMOS on for at most about 5.8 ns, with W_RST narrowed at slow. Not built.
     - held_charge_reset (window.held_charge_pc) at the crossings, 10.68 pC there. Open: wrst-slow and crossings:spec:held_charge_reset in signoff/pending.
   * - 57
     - A threshold servo switched off at code 0 would take about 1 us to settle after a change to code 15.
     - moderate
     - The servo's tail mirrors IREF whatever the code, so it stays on at code 0.
     - code_change_from_zero (holdoff.change_zero_ns), a change from code 0 to 15 with a DET rise 50 ns later, and code_change_from_zero_match (holdoff.change_zero_pct) against the steady code 15
   * - 58
     - A symbol error over pairs of symbols misses hold-offs longer than a window (code 1 is 1600 ns, the longest window 1275 ns).
     - moderate
     - Long symbol streams carrying the channel's state.
     - open: model-symbol-stream in signoff/pending
   * - 59
     - A 15% hold-off aim does not close with a 2% reference and a 6 mV offset, since the terms compound to 1.166 before the fixed delay.
     - minor
     - Reference within 1%, comparator offset under 3 mV.
     - open: reference in signoff/pending
   * - 60
     - The npn13G2 models stall in self-heating at zero current and when cold, which are exactly the reference's start-up and -20 C cases.
     - minor
     - The reference uses pnpMPA only.
     - open: reference in signoff/pending
   * - 61
     - The sense is slow at any overdrive. At ff, 85 C, 1.08 V, V_EX 1.0 V a photon held by the reset sits 210 mV past the trip from 1.0 ns after RST_H falls, yet SX takes 1.5 ns to climb from 0.08 to 1.4 V, so DET_H rises at 2.55 ns and the quench level comes at 2.86 ns. DET_H comes 1.06 ns after a first photon against 0.5 ns. SX carries the 4.8 um gate of the next inverter and 7.6 fF of wire.
     - serious
     - Not built. A light first inverter with a switched starved side (doc/attempts/static-trip-4.rst) brought the static thresholds into band but put the 77 mV/ns trip at 580 to 653 mV and slowed the quench, so it was taken out.
     - open: sense_delay (frontend.sense_delay_ns, with sense_delay_trips) and sense_delay_held (window.sense_delay_held_ns, with window_held) at every corner and crossing stand in signoff/pending
   * - 62
     - The 2.2 kOhm hold fights a held avalanche (the held quench took 2.86 ns with it, 2.08 ns without), yet without it RST_H falling lifts the cathode 150 mV, decaying at 2.5 mV/ns.
     - serious
     - A dummy PMOS on the cathode, turned on from an inverter on PGATE once the reset PMOS is off, takes back its channel charge, and the hold is narrowed to 0.6 um (about 11 kOhm).
     - window_quench (window.window_slow_quenches) at every corner and crossing, zero_error (frontend.zero_mv), trip_point_armed (armed.trip_armed_mv). The peak that is left: reset-kick-peak in signoff/pending.
   * - 63
     - The held charge at the low-VDDH crossings (10.4 to 10.7 pC) is W_RST plus a tail: RST to RST_H 1.35 ns against 1.0 ns, 0.55 ns to the reset PMOS off and 2.3 ns to the quench. Narrowing W_RST alone leaves the tail.
     - serious
     - Not built. A reset PMOS driver that let go 0.23 ns sooner moved the zero and put the release point at fast under its band, so it was taken out, and W_RST is not narrowed at slow.
     - held_charge_reset (window.held_charge_pc) at every corner and crossing. Open: crossings:spec:held_charge_reset and wrst-slow in signoff/pending.
   * - 64
     - Static trip 181 to 185 mV against 300 to 500 mV with a 77 mV/ns trip of 463 to 507 mV: the lag of SX is 270 to 310 mV, and the narrow keeper gives 38 mV of hysteresis, so static trip and release cannot both be in band.
     - serious
     - Not built. The static trip from the ratio of starved to rest current and the switched hysteresis were tried as static-trip attempt 4 and taken out (case 61).
     - static_trip (static.trip_mv), static_release (static.release_mv), trip_point, release_point. Open: static_trip in signoff/pending with four recorded attempts.
   * - 65
     - At fast with VDDH up first the channel never arms: GOOD rises at VDDL 0.647 V, the supply clear lets go at 0.736 V, and the 0.75 V set pulse pulls SETB only to 2.81 V against its keeper and pull-up, so the one set edge is lost.
     - critical
     - GOOD also waits for a replica of the reset's set pull-down against its keeper and pull-up, whose hysteresis leg is switched by GOOD. The replica lets go 40 to 90 mV above the supply clear, so it covers that release too.
     - poweron_armed_pulses, poweron_zero and poweron_zero_resets (poweron) at every corner, both supply orders; the supply rows (supply bench)
   * - 66
     - A lost set edge is a permanent deadlock: RST stays high with DET and DONE high, the reset latch sets only on an edge, and toggling EN does not recover the channel.
     - critical
     - The reset latch also sets by level once RST has been high for three stages and Q is still low. The supply clear holds the level set off.
     - arming_lost_miscounts and arming_en_miscounts with their firing, set-delay and GOOD companions (arming bench) at every corner. Open: level-set-tap and supply-dip-recovery in signoff/pending.
   * - 67
     - A slow VDDL sag below the detector's level while armed at slow left GOOD high down to 0.6 V. The sense tripped near 0.71 V with no photon and gave a PULSE, and after VDDL returned the cathode stayed quenched.
     - critical
     - GOOD falls on a slow sag of either supply (the replica and a switched leg on the VDDH comparator), and the level set of case 66 recovers the channel.
     - the arming bench's VDDL and VDDH sag rows (counts after each sag, no PULSE inside the sags, GOOD falling once in each sag) at every corner
   * - 68
     - A change from code 0 to 15 gave 84.8 ns against 107.6 ns steady at fast: the 15 idle units' collapsed internal nodes pulled the shared gate line 60 mV low, recovering over about 60 ns.
     - moderate
     - Idle units are steered into a dummy drain, so their cascodes stay biased and a code change moves no charge onto the gate line.
     - code_change_from_zero_match (holdoff.change_zero_pct) within 5% at every corner and passive crossing: 0.007 to 0.025% at the three corners (signoff sim of the holdoff bench, schematic mirror)
   * - 69
     - The power-on bench's early photon cannot fire (the sense latches at VDDH 0.62 V with VDDL at 0 and holds the cathode at 0.67 V), and its charge measure was not windowed, so the 0.36 pC it printed was the first photon after arming. The held bench forced a latch state by .ic that the supply clear forbids.
     - serious
     - The charge is taken from 1 ns before the early photon to 1 us after it, and the photon may fire at most once. The held bench reaches its state by a VDDH ramp with VDDL and EN at 0 V.
     - poweron_early_firings, poweron_early_charge (poweron), held_charge_supply and held_firings (held) at every corner and crossing
   * - 70
     - The suite cost about 210 CPU-minutes (36.9 minutes on 8 cores): the window sweep was one serial transient of 44 to 52 pairs at ten corners and crossings, frontend simulated its first 115 ns twice, and several benches ran without a step ceiling.
     - serious
     - The window sweep runs in pieces of up to 13 points side by side, frontend takes its stress figure from its main run, and model_control, frontend_drawn, armed, poweron and held have step ceilings shown by a comparison run at the old step.
     - doc/ci_budget.rst, generated by make ci-budget from the run folders of the whole CI run that the README names
   * - 71
     - A dummy PMOS switched in antiphase with the reset PMOS must match its edge within about 15 ps: gated one stage early it left 95 to 110 mV, one stage late it over-cancelled by 156 to 233 mV.
     - serious
     - The dummy turns on only after the reset PMOS is off, from an inverter on PGATE, and is sized from the measured charge.
     - zero_error (frontend.zero_mv), trip_point_armed (armed.trip_armed_mv), window_quench (window.window_slow_quenches)
   * - 72
     - A zero replica at a lower current density slews the zero node at 16 to 24 mV/ns, too slowly for a held photon's next reset and for the arming reset after power-up.
     - serious
     - The zero stays at the replica's density. The static trip from the ratio of starved to rest current inside the stage is not built (case 64).
     - zero_error (frontend.zero_mv) with the zero at the replica's density. Open: static_trip in signoff/pending.
   * - 73
     - With a release sigma of 20.7 mV and a trip mean of at least 336 mV, 100 mV of hysteresis puts the static release near 236 mV, above 200 mV in every sample.
     - serious
     - Not built. Hysteresis of 200 to 220 mV from switching off about 80% of the starved side when DET_H rises was part of static-trip attempt 4, which was taken out (case 61).
     - static_release (static.release_mv). Open: static_trip and sense-mismatch-record in signoff/pending.
   * - 74
     - A level set on RST high and Q low fires through the blind part of the arming reset, where RST_H must stay low, and would hold a photon at 1.71 mA.
     - serious
     - The level set answers the recharge request after a delay tap, and the supply clear overrides it.
     - the arming bench's lost-edge rows. Open: level-set-tap in signoff/pending, since the blind phase of the arming reset is not built and the level set answers RST.
   * - 75
     - A flipped voltage follower at about 1 uA cannot speed the mirror's gate line: with about 1 pF on it its closed loop is about 86 ns, no better than the diode's 60 ns.
     - serious
     - No loop. Idle units are steered into a dummy drain, as in case 68.
     - code_change_from_zero_match (holdoff.change_zero_pct), as in case 68
   * - 76
     - A photon firing once the reset had the cathode back was held until RST_H fell, 6.3 ns after its avalanche at tt.
     - serious
     - Not built. Three attempts with a held detector on SG lost late photons at crossings.
     - window_quench_avalanche, window_held_judged
   * - 77
     - Reset time was 3.04 ns with slow transistors at 85 C and both supplies at their minimum, a crossing that no bench ran.
     - minor
     - Reset latch pull-up, pull-downs and output inverter widened.
     - reset_time at ss_hot_low
