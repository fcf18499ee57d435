Control: reset latch set at power-up
====================================

One of the 30 mismatch samples of the yield bench at slow (sample 29, extracted front
end) never fired the SPAD: all three photons found the cathode below breakdown. The
sense had come up tripped, so the quench held the cathode at about 0.71 V, and the
control's RST latch had come up set while VDDL ramped. RST was therefore already high
when the supplies settled, and the reset shifter, which sets its hv latch on the rising
edge of RST, never saw an edge. RST_H stayed low, the quench stayed on, DET and DONE
stayed high, and the end of the reset waits for DET low, so the channel waited for ever
with RST high. EN rising did not help, because the latch was never cleared.

The supply-good signal now clears the RST latch as well (a third input on its clear
NAND), so RST is low when the supply-good period ends and the first request gives the
shifter a clean rising edge. A rerun of the same sample's deck with the mended control
counted three pulses for three firings.
