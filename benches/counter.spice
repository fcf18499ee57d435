* Symbol-window counter in ngspice, co-simulated in Icarus
.subckt counter CLK RST_N PULSE W7 W6 W5 W4 W3 W2 W1 W0 T7 T6 T5 T4 T3 T2 T1 T0
+ C0 C1 C2 C3 C4 C5 C6 C7 BIT VALID

* Both thresholds sit at VDDL/2, because an X between them gives the Verilog two
* posedges on every pulse. Every delay is set, since the defaults are 1 ns.
ain [CLK RST_N PULSE W7 W6 W5 W4 W3 W2 W1 W0 T7 T6 T5 T4 T3 T2 T1 T0]
+ [clk_d rst_n_d pulse_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+ t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* The vectors run from the most significant bit down, so the threshold leads.
acounter [t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+ pulse_d rst_n_d clk_d]
+ [valid_d bit_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] counter_cosim
.model counter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/counter_cosim.vvp"] delay=10p

aout [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d bit_d valid_d] [C0 C1 C2 C3 C4 C5 C6 C7 BIT VALID]
+ counter_out
.model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
.ends counter
