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

An avalanche pulls the cathode down. The sense stage sees the fall through a coupling MIM on its PMOS gate SG, which is zeroed in every reset to a wide replica of the 1 uA bias diode, so it trips on a 0.3 to 0.5 V fall whatever the hv threshold is at that corner. It turns on the quench NMOS, which takes the cathode down to a diode-connected NMOS about a threshold above VSS, and starts the hold-off ramp through DET. When the ramp ends (or after the fixed code-0 delay) the control fires a reset pulse, which releases the quench, recharges the cathode through the reset PMOS, takes a fresh zero of SG and clears the sense. The sense is a Schmitt trigger: once tripped, a stacked pair of sense units joins, so it releases by itself when the cathode is back near VDDH. The ramp charges a MIM from the mirror branches that the code selects and ends where it crosses 3/8 of VDDL, so the hold-off follows the supply in the same way at every process and temperature. The mirror switches its branches from the code that the ramp latched when DET rose, so a change of the pins inside a hold-off has no effect until the next one. PULSE is DET gated by ARMED, which is set at the end of a reset with EN high. A reset with ARMED low lasts 20 ns or more, so that the zero is taken from whatever state SG powered up in. A supply detector on VDDL and VDDH with hysteresis (`spice/supply.spice`) holds EN and PULSE low inside the control and clears its RST latch until both supplies are good, and then lets that long arming reset start. While VDDL is under about 0.7 V a supply clear in the reset block, which needs only VDDH, keeps RST_H low, so a photon with only VDDH up is quenched by the load. After each reset a hold PMOS takes up the charge that the reset PMOS pushes into the cathode as it turns off. It is released by DETB_H, so an avalanche in that window meets no pull-up once the sense has tripped.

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

The corners are those of the specification: tt (1.2 V, 3.3 V, 27 C, 1.5 V excess bias), slow (ss, 1.08 V, 3.0 V, -20 C, 1.0 V, passives wcs) and fast (ff, 1.32 V, 3.6 V, 85 C, 2.0 V, passives bcs). The extracted columns come from the last whole run of `make test` in a fresh clone of commit 761af0c (`.ci/run` with an empty HOME, 950 s on 8 cores, verdicts SIGNOFF PASS for frontend and SIGNOFF OPEN for tinquell and crossings, open only on the hv stress row, which is recorded as out of reach), in which quench, sense and reset are simulated from their extracted layouts (Magic, capacitance only) and ramp, mirror and control from their schematics. The schematic columns come from `signoff sim signoff/tinquell.toml frontend --schematic` and the same for channel, run at the three corners on the same netlists before the frontend and control benches were given longer steps between edges (a change that moved the extracted figures by at most 1 mV and 10 ps). The hold-off bench simulates only ramp and mirror, which stay schematic, so its figures (from the CI run) stand in the schematic columns. Power and link are rows at typical only. The model's rows stand in the extracted columns because the model reads block runs with the front end extracted, in the same CI run; the counter's rows are logic and flow figures with no corner of their own.

| Figure | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| Quench time, avalanche to 0.1 V below breakdown | at most 2.5 ns | 0.82 | 1.01 | 0.77 | 0.91 | 1.16 | 0.84 | frontend |
| Reset time, RST to within 10% of the excess bias | at most 3.0 ns | 1.47 | 1.78 | 1.34 | 1.67 | 2.10 | 1.49 | frontend |
| Dead time at code 0 | at most 16 ns | 3.12 | 4.38 | 2.58 | 3.52 | 4.92 | 2.89 | channel |
| Quench margin at code 0 | at least 0.5 ns | 1.90 | 2.88 | 1.43 | 2.20 | 3.28 | 1.68 | channel |
| Reset-window sweep, failing points | 0 | 0 | 0 | 0 | 0 | 0 | 0 | channel |
| Reset-window sweep, points run | at least 15 | 21 | 23 | 21 | 26 | 29 | 25 | channel |
| Trip point, cathode fall at 77 mV/ns, first pull after EN | 300 to 500 mV | 441 | 431 | 463 | 468 | 458 | 498 | frontend |
| Trip point after 20 us armed | 300 to 500 mV |  |  |  | 455 | 432 | 469 | armed |
| Release point, VDDH minus the cathode | 100 to 200 mV | 125 | 121 | 123 | 108 | 107 | 105 | frontend |
| Zero error at the end of every reset | at most 30 mV | 39.1 | 37.3 | 38.7 | 17.8 | 20.3 | 18.7 | frontend |
| Sustained hv stress, longer than 1 ns | at most 3.6 V | 3.340 | 3.058 | 3.644 | 3.398 | 3.090 | 3.708 | frontend |
| Pulses from a 165 mV VDDH step in 1 ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 | frontend |
| RST to RST_H, rising edge |  | 0.79 | 1.01 | 0.68 | 1.00 | 1.34 | 0.85 | frontend |
| RST to RST_H, falling edge |  | 0.83 | 0.99 | 0.76 | 1.16 | 1.42 | 1.06 | frontend |
| Hold-off at code 1 | 1200 to 2000 ns | 1583 | 1568 | 1569 |  |  |  | holdoff |
| Hold-off at code 2 | 600 to 1000 ns | 793.3 | 788.5 | 786.6 |  |  |  | holdoff |
| Hold-off at code 15 | 80 to 133.3 ns | 107.9 | 111.6 | 107.6 |  |  |  | holdoff |
| Counting from supply ramps, miscounts | 0 |  |  |  | 0 | 0 | 0 | count |
| Average power, code 0, 10 Mcps | at most 150 uW |  |  |  | 115.1 |  |  | power |
| Link, eight OOK symbols, errors | 0 |  |  |  | 0 |  |  | link |
| Low-voltage yield, miscounts over 30 mismatch samples at slow | 0 |  |  |  |  | 0 in every sample |  | yield |
| Model dead time against the channel's bisection | at most 10% |  |  |  | 2.17 | 2.70 | 1.64 | model |
| Maximum count rate, model on block runs | at least 70 Mcps |  |  |  | 143.4 |  |  | model, model_blocks |
| Count loss at 20 Mcps, model on block runs | below 20% |  |  |  | 6.89 |  |  | model, model_blocks |
| Counter testbench failures, unknown outputs after reset (checks run) | 0, 0 |  |  |  | 0, 0 (6983) |  |  | counter_tb |
| Counter routed: violations, period | 0, at most 5 ns |  |  |  | 0, 5.0 |  |  | counter_flow |
| Counter setup slack at slow, fast, 5% derate | not negative |  |  |  | 1.19, 1.67 ns |  |  | counter_flow |
| Counter hold slack at slow, fast, 5% derate | not negative |  |  |  | 0.28, 0.12 ns |  |  | counter_flow |

Every code from 1 to 15 meets its 25% band at the three corners (table in `build/signoff/tinquell/spec/table.md` after a run), and at the four passive crossings of `signoff/crossings.toml`. The drawn front end (`signoff/frontend.toml`) is clean in the kit's KLayout DRC deck, matches its schematics in LVS and meets its quench-time row extracted at three corners (doc/layout.rst). The crossings of the specification's ranges are recorded in doc/crossings.md and the 30-sample sense run in doc/sense_mismatch.rst, both rerun on the extracted front end after the last CI run. The release point misses 100 mV at the crossings with VDDL 1.08 V and VDDH 3.6 V and in 8 of the 30 samples, the zero error passes 30 mV in 5 samples, and one crossing (ff, 85 C, 1.08 V, 2.0 V of excess bias) misbehaves in its EN-low release probe; these stand in `signoff/pending`.

The hv stress row is not met at fast, where VDDH is 3.6 V and equals the limit: the cathode sits about 25 mV above VDDH after the reset, and the reset latch's nodes overshoot for more than 1 ns. Its three recorded attempts are in doc/attempts/ (hv-stress-1.rst to hv-stress-3.rst, named by the row's out_of_reach) and in doc/failures/reset-cathode-above-vddh.rst, so it stays printed as unmet with its best figure. On the schematic the zero error is 37 to 39 mV, over its 30 mV budget, because the coupling MIM (121 fF) was sized for the drawn sense with its SG wiring; the rows judge the extracted figures (18 to 20 mV). The hv stress row stands in `signoff/pending` with every part and budget of the plan that is not met or not shown yet.

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine (read `signoff help`). It runs three configurations. `signoff/tinquell.toml` (kind models) runs every bench at the specification's typical, slow and fast corners and the yield row over 30 fixed-seed mismatch samples, and holds each figure to the locked limits in `signoff/tinquell.limits.toml` and to the rows of our own beside them. The `model` bench runs short frontend, control and holdoff decks at its corner, sums the dead time from their block figures and compares it with a bisection of the whole channel run in the same bench; `model_blocks` runs the same block decks and the model alone, at tt, for the count-rate and count-loss rows. `counter_tb` runs the counter's self-checking testbench and reset test in Icarus, and `counter_flow` takes the counter through the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5% derate. Two faults are planted there: the one-shot's timing resistor drawn ten times too long, which the model's maximum count rate must catch, and a decision that compares with > instead of >=, which the counter's testbench must catch. `signoff/frontend.toml` (kind analog) runs DRC, LVS and extraction of the drawn quench, sense and reset, holds their quench time to `signoff/frontend.limits.toml`, and plants two faults (a missing gate contact, which LVS must catch, and the quench NMOS gate on RST_H, which the quench time must catch). `signoff/crossings.toml` holds the hold-off codes and the front-end rows at five crossings of the specification's ranges. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. Until every part is built the verdict is `SIGNOFF OPEN`: everything that fails then stands in `signoff/pending` with its reason, and that list also names every part of the specification that is not built yet.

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
| benches/ | ngspice decks: frontend, armed, static, holdoff, control, channel, window, held, supply, poweron, servo_loop, yield, power, count, link, frontend_drawn for the drawn front end, the model's short block decks and the rate points; the SPAD model, the channel rig and the counter's co-simulation hook-up |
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
