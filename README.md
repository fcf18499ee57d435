# Tinquell

Tinquell is the photon-counting receiver channel of an optical-link chip on IHP SG13G2. It quenches an on-chip single-photon avalanche diode (SPAD) actively, holds it off for a time set by a 4-bit code, recharges it with a timed active reset, and counts the pulses in symbol windows to decide on-off keyed bits. The cathode side is built from the kit's hv devices, sensing and timing from its lv devices. Its main figure is the dead time at code 0, at most 16 ns at every corner.

The datasheet is doc/datasheet.rst: pins and their ranges, default conditions, the device split, the level shifting, the main curves and the results at every corner and crossing. The model of errors and noise is described in doc/model.rst and the counter in doc/counter.rst.

Every circuit is a hand-written ngspice subcircuit on the kit's models (one block a file in `spice/`), the counter is SystemVerilog (`rtl/counter.sv`), and the benches are plain ngspice decks in `benches/`. Quench, sense and reset are drawn (`layout/draw.py`, see doc/layout.rst) and every bench simulates them from their extracted layouts. Ramp, mirror and control stay schematic.

## Block diagram

```
            VDDH                                               VDDL
             |                                                  |
   SPAD   +--+----------+   DETB_H   +------------------------+ | DET   +-----------+
   CATH --+ quench      |<-----------+ sense                  +-+------>| control   |--> PULSE
          | load PMOS,  |   RST_H    | MIM-coupled hv Schmitt, |        | request,  |
          | quench NMOS,|<-----+-----+ replica and zero       |  DONE  | one-shot, |<-- EN
          | diode stop  |      |     | replica, hv-to-lv      |  +---->| ARMED,    |
          +------+------+      |     | shifter                |<-+-RST-| GOOD gate |
                 |             |     +-----------^------------+  |     |           |<-- GOOD from the supply detector (VDDL, VDDH)
                 |             |                 | IREP          |     +-----+-----+
          +------+------+      |     +-----------+------------+  |           | RST
          | reset       |<-----+     | mirror bank            |  |           |
          | lv-to-hv SR +<-----------| cascoded 1-2-4-8 units,|  |           |
          | shifter,    |     RST    | 1 uA replica branch    |  |           |
          | reset PMOS  |<------+    +--^-----------+---------+  |           |
          +-------------+       |       | IREF      | ILSB       |           |
                                |       |    +------v---------+  |           |
                                |       +--->| ramp           +--+           |
                                |            | code latch,    |<-- CODE[3:0]
                                |            | MIM ramp, 3/8  |              |
                                |            | VDDL threshold,|              |
                                |            | code-0 delay   |              |
                                |            +----------------+              |
                                +--------------------------------------------+
```

An avalanche pulls the cathode down. The sense stage sees the fall through a coupling MIM on its PMOS gate SG, which is zeroed in every reset to a wide replica of the 1 uA bias diode, so it trips on a 0.3 to 0.5 V fall whatever the hv threshold is at that corner. It turns on the quench NMOS, which takes the cathode down to a diode-connected NMOS about a threshold above VSS, and starts the hold-off ramp through DET. When the ramp ends (or after the fixed code-0 delay) the control fires a reset pulse, which releases the quench, recharges the cathode through the reset PMOS, takes a fresh zero of SG and clears the sense. The sense is a Schmitt trigger: once tripped, a stacked pair of sense units joins, so it releases by itself when the cathode is back near VDDH. The ramp charges a MIM from the mirror branches that the code selects and ends where it crosses 3/8 of VDDL, so the hold-off follows the supply in the same way at every process and temperature. The mirror switches its branches from the code that the ramp latched when DET rose, so a change of the pins inside a hold-off has no effect until the next one. PULSE is DET gated by ARMED, which is set at the end of a reset with EN high. A reset with ARMED low lasts 20 ns or more, so that the zero is taken from whatever state SG powered up in. A supply detector on VDDL and VDDH with hysteresis (`spice/supply.spice`) holds EN and PULSE low inside the control and clears its RST latch until both supplies are good, and then lets that long arming reset start. While VDDL is under about 0.7 V a supply clear in the reset block, which needs only VDDH, keeps RST_H low, so a photon with only VDDH up is quenched by the load. The reset PMOS pushes its channel charge into the cathode as it turns off. A dummy PMOS on the cathode, turned on from an inverter on PGATE once the reset PMOS is off, takes most of it back, and a weak hold PMOS (about 11 kOhm) takes up the rest. The hold is released by DETB_H, so an avalanche in that window meets no pull-up once the sense has tripped. If the reset latch's set edge is lost (a VDDL dip as RST rises), the latch also sets by level once RST has been high for three gate delays, and the supply detector's GOOD waits for a replica of the latch's set path, so the channel cannot stay stuck after a power-up in either order or a sag of either supply.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CATH | inout | hv | SPAD cathode |
| VDDH | supply | hv | 3.0 to 3.6 V |
| VDDL | supply | lv | 1.08 to 1.32 V |
| VSS | supply | | ground |
| IREF | input | lv | 1 uA reference current, pulled out of the pin |
| CODE[3:0] | input | lv | hold-off code, 0 bypasses the ramp |
| EN | input | lv | enable |
| PULSE | output | lv | one pulse for every avalanche while armed |
| clk, rst_n, window[7:0], threshold[7:0] | input | logic | counter clock (200 MHz), reset, window length in clocks, decision threshold |
| count[7:0], decision, valid | output | logic | count of the last window, its decision, one-clock strobe |

In `spice/channel.spice` the hv blocks keep their own VDDH pins (VDDH_QUENCH, VDDH_SENSE, VDDH_RESET), which meet at the VDDH pin, so that the power bench can read each block's charge.

## Results

The corners are those of the specification: tt (1.2 V, 3.3 V, 27 C, 1.5 V excess bias), slow (ss, 1.08 V, 3.0 V, -20 C, 1.0 V, passives wcs) and fast (ff, 1.32 V, 3.6 V, 85 C, 2.0 V, passives bcs). Every figure below comes from one whole run of `make test` in a fresh clone of commit e218024 (`.ci/run` with an empty HOME, 49.8 minutes on 8 cores and 373 CPU-minutes, of which 372.3 are simulation, doc/ci_budget.rst), in which quench, sense and reset are simulated from their extracted layouts (Magic, capacitance only) and ramp, mirror, control and the supply detector from their schematics. That run ended SIGNOFF PASS for frontend and SIGNOFF OPEN for tinquell and crossings: every row that it missed stands in signoff/pending with its reason (see below). Power, link, the model's rate rows and the counter are at typical only. The model's rows come from the model on block runs of the same run.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Quench time, avalanche to 0.1 V below breakdown | at most 2.5 ns | 0.95 | 1.19 | 0.87 | frontend |
| Reset time, RST to within 10% of the excess bias | at most 3.0 ns | 1.67 | 2.18 | 1.45 | frontend |
| Dead time at code 0 | at most 16 ns | 3.52 | 5.00 | 2.89 | channel |
| Quench margin at code 0 | at least 0.5 ns | 2.17 | 3.34 | 1.61 | channel |
| Second photon across the reset and the 5 ns after it, failing points (points run) | 0 | 0 (45) | 0 (50) | 0 (42) | window |
| The same, firings later than 2.5 ns to 0.1 V below breakdown, a held photon timed from RST_H falling (firings) | 0 | 0 (38) | 0 (42) | 0 (36) | window |
| The same, worst firing timed from its own avalanche (held photons) | at most 2.5 ns | 5.93 (missed) (17) | 7.48 (missed) (22) | 5.53 (missed) (16) | window |
| Sense delay of a held photon, RST_H or the cathode to DET_H (held photons) | at most 0.5 ns | 0.90 (missed) (17) | 1.19 (missed) (22) | 0.80 (missed) (16) | window |
| Charge of a photon held by a normal reset | at most 10 pC | 6.37 | 5.08 | 8.05 | window |
| Trip point, cathode fall at 77 mV/ns, first pull after EN | 300 to 500 mV | 454.2 | 438.7 | 486.1 | frontend |
| Sense delay, trip crossing to DET_H at 77 mV/ns | at most 0.5 ns | 3.65 (missed) | 3.45 (missed) | 3.96 (missed) | frontend |
| Trip point after 20 us armed | 300 to 500 mV | 437.2 | 419.6 | 427.1 | armed |
| Static trip point, cathode walked at 0.25 mV/ns | 300 to 500 mV | 159.4 (missed) | 168.2 (missed) | 145.3 (missed) | static |
| Release point at 1.5 mV/ns, VDDH minus the cathode | 100 to 200 mV | 112.1 | 112.7 | 105.5 | frontend |
| Static release point | 100 to 200 mV | 120.3 | 132.7 | 101.5 | static |
| Zero error at the end of every reset | at most 30 mV | 13.8 | 16.6 | 10.3 | frontend |
| Sustained hv stress, longer than 1 ns | at most 3.6 V | 3.335 | 3.037 | 3.636 (missed) | frontend |
| Sustained level above VDDH | at most 50 mV | 35.2 | 36.7 | 35.9 | frontend |
| Pulses from a 165 mV VDDH step in 1 ns | 0 | 0 | 0 | 0 | frontend |
| Hold-off at code 1 | 1200 to 2000 ns | 1583.5 | 1569.3 | 1575.7 | holdoff |
| Hold-off at code 2 | 600 to 1000 ns | 793.8 | 789.1 | 788.3 | holdoff |
| Hold-off at code 15 | 80 to 133.3 ns | 108.0 | 112.0 | 107.8 | holdoff |
| Hold-off after a change from code 0 to 15, DET 50 ns later | 80 to 133.3 ns | 108.0 | 112.0 | 107.7 | holdoff |
| The same against the steady code 15 | at most 5% | 0.026 | 0.055 | 0.027 | holdoff |
| Servo phase margin, gain margin | at least 60 degrees, 10 dB | 90.6, 34.1 | 85.2, 25.5 | 99.3, 42.7 | servo_loop |
| Supply detector, VDDL and VDDH rising levels | at most 1.0 V, 2.8 V | 0.88, 2.48 | 0.95, 2.45 | 0.81, 2.58 | supply |
| Supply detector power | at most 2 uW | 1.08 | 0.68 | 1.86 | supply |
| Power-on from 10 us ramps, both orders: pulses before arming, pulses after (photons) | 0, one a photon | 0, 6 | 0, 6 | 0, 6 | poweron |
| Miscounts after a lost set edge, after EN toggled while stuck, after VDDL and VDDH sags | 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | arming |
| Counting from supply ramps, miscounts | 0 | 0 | 0 | 0 | count |
| Average power, code 0, 10 Mcps | at most 150 uW | 149.9 |  |  | power |
| Link, eight OOK symbols, errors | 0 | 0 |  |  | link |
| Low-voltage yield, miscounts over 30 mismatch samples at slow | 0 |  | 0 in every sample |  | yield |
| Model dead time against the channel's bisection | at most 10% | 2.17 | 2.17 | 2.17 | model |
| Maximum count rate and count loss at 20 Mcps, model on block runs | at least 70 Mcps, below 20% | 151.3, 6.85 |  |  | model_blocks |
| Counter testbench failures, unknown outputs after reset (checks run) | 0, 0 | 0, 0 (6983) |  |  | counter_tb |
| Counter routed: violations, period | 0, at most 5 ns | 0, 5.0 |  |  | counter_flow |
| Counter setup and hold slack at slow, fast, 5% derate | not negative | 1.19, 1.67 and 0.28, 0.12 ns |  |  | counter_flow |

Every code from 1 to 15 meets its 25% band at the three corners and at the four passive crossings of `signoff/crossings.toml`, the servo's margins hold at all eight crossings, and the drawn front end (`signoff/frontend.toml`) is clean in DRC, matches in LVS, meets its quench-time row and catches both planted faults. At the crossings the same run missed the release point at ss_cold_hv (95.9 mV), the static trip point everywhere (153 to 191 mV), the 77 mV/ns trip point with slow transistors at 85 C and both supplies at their minimum (506.0 mV at ss_hot_low), the sense delay everywhere (3.45 to 3.92 ns, and 0.76 to 1.35 ns for a held photon), the quench of a held photon timed from its avalanche (5.56 to 7.64 ns), the hv stress at the two crossings with VDDH 3.6 V (3.640 V) and the held charge at ss_cold_low_vex2 (10.06 pC). The reset time is 1.45 to 2.67 ns there, 2.67 ns at ss_hot_low. Each of these, and every part of the plan not built yet, stands in `signoff/pending` with its reason, and doc/design_review.rst names the row or open item of every review case.

The sense is still the slow stage that the static trip and sense delay rows expose: its node SX carries the next inverter's gate and swings over a volt, so the 77 mV/ns trip lags the static trip by 270 to 340 mV. A light first inverter with a switched starved side (doc/attempts/static-trip-4.rst) brought the static thresholds into band but put the 77 mV/ns trip over its band, and was taken out. The kick dummy that replaced the strong hold brought every photon in the hold window under its 2.5 ns quench at every corner and crossing, and every held photon within 2.5 ns of RST_H falling. Timed from its own avalanche, as the specification's quench-time row is, a photon held by the reset misses that row, since the reset PMOS holds it near VDDH for the rest of the pulse (5.93 ns at tt). Three attempts at a mend are recorded in doc/attempts/held-quench-1.rst to -3.rst. The armed trip is in band now that its bench steps finely through the pull (doc/failures/reset-armed-trip.rst). The power is 149.9 uW at typical, 0.1 uW under its 150 uW.

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine (read `signoff help`). It runs three configurations. `signoff/tinquell.toml` (kind models) runs every bench at the specification's typical, slow and fast corners and the yield row over 30 fixed-seed mismatch samples, and holds each figure to the locked limits in `signoff/tinquell.limits.toml` and to the rows of our own beside them. The `model` bench runs short frontend, control and holdoff decks at its corner, sums the dead time from their block figures and compares it with a bisection of the whole channel run in the same bench; `model_blocks` runs the same block decks and the model alone, at tt, for the count-rate and count-loss rows. `counter_tb` runs the counter's self-checking testbench and reset test in Icarus, and `counter_flow` takes the counter through the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5% derate. Two faults are planted there: the one-shot's timing resistor drawn ten times too long, which the model's maximum count rate must catch, and a decision that compares with > instead of >=, which the counter's testbench must catch. `signoff/frontend.toml` (kind analog) runs DRC, LVS and extraction of the drawn quench, sense and reset, holds their quench time to `signoff/frontend.limits.toml`, and plants two faults (one missing gate contact, which LVS must catch, and the quench NMOS gate on RST_H, which the quench time must catch). `signoff/crossings.toml` holds the hold-off codes at the four passive crossings, and the front-end, static-threshold, held-charge and servo rows at eight crossings of the specification's ranges, the window rows at seven of them. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. Until every part is built the verdict is `SIGNOFF OPEN`: everything that fails then stands in `signoff/pending` with its reason, and that list also names every part of the specification that is not built yet.

## Set-up and commands

Two commands do all set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make run` | builds the co-simulated counter and the drawn front end and simulates the whole channel at the typical corner (`signoff sim signoff/tinquell.toml channel --corner tt`, then `window`), printing the dead time, the quench margin and the sweep of a second photon across the reset and the hold after it |
| `make test` | CI's check: pytest, our own LU.b and wide-line checks on the drawn blocks, the open items, then `signoff run` on each configuration in `signoff/`, side by side |

`.ci/run` installs what the checks use (Debian's make and patch after `apt-get update`; numpy, scipy, matplotlib, pytest, gdstk and klayout from PyPI) and calls `make test`. ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, KLayout, Magic, Netgen, Yosys, OpenROAD with OpenSTA and its flow scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` come with the machine.

Longer runs are make targets outside CI, whose results are recorded in doc/:

| Target | What it does |
|---|---|
| `make layout` | draws quench, sense and reset into build/layout/ (part of `make build`) |
| `make rules` | our own LU.b and wide-line spacing checks on the drawn blocks |
| `make klayout-lvs` | the kit's KLayout LVS deck on each drawn block (doc/layout.rst) |
| `make picture` | the layout picture doc/frontend_layout.png |
| `make crossings` | frontend, holdoff and control at eight crossings (doc/crossings.md) |
| `make sense-mismatch` | the static and frontend benches over 30 mismatch samples at slow (doc/sense_mismatch.rst) |
| `make antenna` | the kit's antenna deck on each drawn block (doc/layout.rst) |
| `make ci-budget` | doc/ci_budget.rst, the CPU-minutes of every bench at every corner, from the run folders that a whole `make test` left in build/signoff (or `CI_DIR=...`) |
| `make poweron-slow` | power-on with 100 us supply ramps in both orders and both latch states at three corners (doc/poweron_slow.rst) |
| `make tables` | the gm/ID and inverter-delay tables in tables/ from the kit's models, which the sizing comments cite |
| `make counter-tb`, `make counter-flow` | the counter's testbench and its flow on their own (doc/counter.rst) |
| `make rate` | the whole channel at tt under seeded Poisson photons at four incident rates (doc/rate_points.csv) |
| `make datasheet-runs`, `make plots`, `make datasheet-table` | the single-bench runs that the datasheet's curves come from, its PNG plots, and its results table from signoff runs |
| `make mutation` | the mutation pass over the waveform measurements and their tests (doc/testing.rst) |

## Files

| Folder | Contents |
|---|---|
| spice/ | quench, sense, reset, ramp, mirror, control and the supply detector, one block a file, and channel.spice, which joins them with estimated wire loads between the blocks |
| benches/ | ngspice decks: frontend, armed, static, holdoff, control, channel, window, held, supply, poweron, arming, servo_loop, yield, power, count, link, frontend_drawn for the drawn front end, the model's short block decks and the rate points; the SPAD model, the channel rig and the counter's co-simulation hook-up |
| layout/ | the gdstk script that draws the front end from the kit's PCells, our own rule checks, the KLayout LVS run and the picture |
| rtl/ | the symbol-window counter |
| tb/ | the counter's self-checking testbench and its reference model |
| flow/ | the counter's stock-flow settings, constraints and timing script |
| tinquell/ | waveform reading, pulse accounting, hv stress and mismatch spread for the benches, the model of errors and noise and its bench, the rate points, the datasheet's plots and results table, the sizing sweep |
| sweeps/ | the crossing corners and the script that writes their record |
| tables/ | generated sizing tables |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | pytest, its hand-written cases and the planted faults |
| doc/ | the datasheet and its plots, the model, the counter, the tests, the design review table, the layout, the crossing and mismatch records, and one note for each design failure met so far |
