# Tinquell

Tinquell is the photon-counting receiver channel of an optical-link chip on IHP SG13G2. It quenches an on-chip single-photon avalanche diode (SPAD) actively, holds it off for a time set by a 4-bit code, recharges it with a timed active reset, and counts the pulses in symbol windows to decide on-off keyed bits. The cathode side is built from the kit's hv devices, sensing and timing from its lv devices. Its main figure is the dead time at code 0, at most 16 ns at every corner.

Every circuit is a hand-written ngspice subcircuit on the kit's models (one block a file in `spice/`), the counter is SystemVerilog (`rtl/counter.sv`), and the benches are plain ngspice decks in `benches/`. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
            VDDH                                               VDDL
             |                                                  |
   SPAD   +--+----------+   DETB_H   +------------------------+ | DET   +-----------+
   CATH --+ quench      |<-----------+ sense                  +-+------>| control   |--> PULSE
          | load PMOS,  |   RST_H    | MIM-coupled hv Schmitt, |        | request,  |
          | quench NMOS |<-----+-----+ replica bias, auto-zero,|  DONE  | one-shot, |<-- EN
          +------+------+      |     | hv-to-lv shifter        |  +---->| ARMED     |
                 |             |     +-----------^------------+  |     +-----+-----+
                 |             |                 | IREP          |           | RST
          +------+------+      |     +-----------+------------+  |           |
          | reset       |<-----+     | mirror bank            |  |           |
          | lv-to-hv SR +<-----------| cascoded 1-2-4-8 units,|  |           |
          | shifter,    |     RST    | 1 uA replica branch    |  |           |
          | reset PMOS  |<------+    +--^-----------+---------+  |           |
          +-------------+       |       | IREF      | ILSB       |           |
                                |       |    +------v---------+  |           |
                                |       |    | ramp           +--+           |
                                |       |    | code latch,    |<-- CODE[3:0]
                                |       |    | MIM ramp,      |              |
                                |       |    | code-0 delay   |              |
                                |       |    +----------------+              |
                                +--------------------------------------------+
```

An avalanche pulls the cathode down. The sense stage sees the fall through a coupling MIM on its PMOS gate, which a replica biases one threshold below VDDH, so it trips on a 0.3 to 0.5 V fall whatever the hv threshold is at that corner. It turns on the quench NMOS and starts the hold-off ramp through DET. When the ramp ends (or after the fixed code-0 delay) the control fires a reset pulse, which releases the quench, recharges the cathode through the reset PMOS, takes a fresh zero of the sense gate and clears the sense. The mirror switches its branches from the code that the ramp latched when DET rose, so a change of the pins inside a hold-off has no effect until the next one. PULSE is DET gated by ARMED, which is set at the end of a reset with EN high, so a latched state at power-up or an avalanche caught while EN was low gives no pulse.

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
| count[7:0], bit, valid | output | logic | count of the last window, its decision, one-clock strobe |

In `spice/channel.spice` the hv blocks keep their own VDDH pins (VDDH_QUENCH, VDDH_SENSE, VDDH_RESET), which meet at the VDDH pin, so that the power bench can read each block's charge.

## Results

Every figure here comes from the schematic: the blocks as SPICE subcircuits with estimated wire loads, no layout drawn or extracted yet. The rows are those of the specification and of the design review, from the last whole run of `make test` (`signoff run signoff/tinquell.toml`, in a fresh clone, 498 s on 8 cores). The corners are those of the specification: tt (1.2 V, 3.3 V, 27 C, 1.5 V excess bias), slow (ss, 1.08 V, 3.0 V, -20 C, 1.0 V, passives wcs) and fast (ff, 1.32 V, 3.6 V, 85 C, 2.0 V, passives bcs).

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Quench time, avalanche to 0.1 V below breakdown | at most 2.5 ns | 0.63 ns | 0.75 ns | 0.59 ns | frontend |
| Reset time, RST to within 10% of the excess bias | at most 3.0 ns | 1.42 ns | 1.70 ns | 1.30 ns | frontend |
| Dead time at code 0 | at most 16 ns | 3.36 ns | 4.53 ns | 2.66 ns | channel |
| Hold-off at code 1 | 1200 to 2000 ns | 1589 ns | 1713 ns | 1475 ns | holdoff |
| Hold-off at code 2 | 600 to 1000 ns | 795.6 ns | 858.0 ns | 738.2 ns | holdoff |
| Hold-off at code 15 | 80 to 133.3 ns | 107.2 ns | 116.1 ns | 100.0 ns | holdoff |
| Low-voltage yield, miscounts over 30 mismatch samples | 0 | | 0 in every sample | | yield |
| Average power, code 0, 10 Mcps | at most 150 uW | 90.5 uW | | | power |
| Counting from a supply ramp, miscounts | 0 | 0 | 0 | 0 | count |
| Link, eight OOK symbols, errors | 0 | 0 | | | link |
| Reset-window sweep, failing points | 0 | 0 of 19 | 0 of 20 | 0 of 18 | channel |
| Quench margin at code 0 | at least 0.5 ns | 1.99 ns | 2.94 ns | 1.52 ns | channel |

Every code from 1 to 15 meets its 25% band at the three corners (table in `build/signoff/tinquell/spec/table.md` after a run). The model's agreement row, the two stretch rows that come from the model and the counter's bench and flow rows are not measured yet, because those parts are not built; they stand in `signoff/pending`.

The same run printed these figures of the front end, which no locked row holds:

| Figure | tt | slow | fast |
|---|---|---|---|
| Sense trip, trigger to DET_H | 0.50 ns | 0.62 ns | 0.46 ns |
| Sense trip point, cathode fall with the cathode pulled at 77 mV/ns | 411 mV | 381 mV | 462 mV |
| Trigger to DET (lv) | 0.65 ns | 0.82 ns | 0.58 ns |
| RST to RST_H, rising and falling | 0.73 and 0.79 ns | 0.93 and 0.94 ns | 0.64 and 0.73 ns |
| Code-0 delay, DET to DONE | 0.79 ns | 1.27 ns | 0.56 ns |
| W_RST | 1.76 ns | 2.57 ns | 1.35 ns |
| Largest voltage across an hv device | 3.56 V | 3.62 V | 3.86 V |

At slow the quench time is 0.75 ns and the sense trips on a 381 mV fall, inside the 0.3 to 0.5 V window of the sense budget. With the cathode pulled much more slowly (19 mV/ns, a scratch run outside CI) the slow trip point was 0.28 V, just under the window. The largest voltage across an hv device passes the kit's 3.3 V rating at every corner: 3.56 V at tt, where internal nodes overshoot the rails, and 3.86 V at fast, where VDDH itself is 3.6 V. Which devices these are is not tabulated yet. At tt and code 0 at 10 Mcps, each count draws 1.90 pC from VDDH in the reset block, 0.48 pC in the sense and 0.10 pC in the quench, and 0.73 pC from VDDL (power bench, static draw included).

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine (read `signoff help`). It runs every bench at the specification's typical, slow and fast corners, the yield row over 30 fixed-seed mismatch samples, and the planted faults, and holds each figure to the locked limits in `signoff/tinquell.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Until every part is built the verdict is `SIGNOFF OPEN`: everything that fails then stands in `signoff/pending` with its reason, and that list also names every part of the specification that is not built yet (the layouts, the model, the counter's own bench and flow, and the faults that go with them).

## Set-up and commands

Two commands do all set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make run` | builds the co-simulated counter and simulates the whole channel at the typical corner (`signoff sim signoff/tinquell.toml channel --corner tt`), printing the dead time, the quench margin and the reset-window sweep |
| `make test` | CI's check: pytest, the open items, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the checks use (Debian's make and patch after `apt-get update`; numpy, scipy, matplotlib and pytest from PyPI) and calls `make test`. ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, the IHP SG13G2 kit under `PDK_ROOT` and `signoff` come with the machine. `make tables` regenerates the gm/ID and inverter-delay tables in `tables/` from the kit's models (`tinquell/sweep.py`); the sizing comments beside the devices cite them.

## Files

| Folder | Contents |
|---|---|
| spice/ | quench, sense, reset, ramp, mirror and control, one block a file, and channel.spice, which joins them with estimated wire loads |
| benches/ | ngspice decks: frontend, holdoff, control, channel, yield, power, count, link; the SPAD model, the channel rig and the counter's co-simulation hook-up |
| rtl/ | the symbol-window counter |
| tinquell/ | waveform reading and pulse accounting for the benches, the sizing sweep |
| tables/ | generated sizing tables |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest, its hand-written cases and the planted faults |
| doc/ | the design review table and one note for each design failure met so far |
