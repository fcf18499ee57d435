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

RESULTS_TABLE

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
