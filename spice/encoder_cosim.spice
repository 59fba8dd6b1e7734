* Encoder in Icarus co-simulation

.subckt encoder CLKD RST_N TEST T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ DCLK DOUT3 DOUT2 DOUT1 DOUT0 TOUT3 TOUT2 TOUT1 TOUT0 TSTB DVDD VSS

* Load the inputs as the cells do
* CLKD sees the routed clock tree's root input and its route (18.7 fF at
* typical, from the flow testbench) and the DCLK buffer's input (3.7 fF).
* The other loads are the typical Liberty pin capacitances of the synthesised
* cells, two flop resets on RST_N and one flop input elsewhere.
xload_clkd CLKD VSS cparasitic c=22.4f
xload_rst_n RST_N VSS cparasitic c=10.2f
xload_test TEST VSS cparasitic c=1.4f
xload_t1 T1 VSS cparasitic c=1.4f
xload_t2 T2 VSS cparasitic c=1.4f
xload_t3 T3 VSS cparasitic c=1.4f
xload_t4 T4 VSS cparasitic c=1.4f
xload_t5 T5 VSS cparasitic c=1.4f
xload_t6 T6 VSS cparasitic c=1.4f
xload_t7 T7 VSS cparasitic c=1.4f
xload_t8 T8 VSS cparasitic c=1.4f
xload_t9 T9 VSS cparasitic c=1.4f
xload_t10 T10 VSS cparasitic c=1.4f
xload_t11 T11 VSS cparasitic c=1.4f
xload_t12 T12 VSS cparasitic c=1.4f
xload_t13 T13 VSS cparasitic c=1.4f
xload_t14 T14 VSS cparasitic c=1.4f
xload_t15 T15 VSS cparasitic c=1.4f

* Convert the inputs at half of DVDD
ainputs [CLKD RST_N TEST T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1]
+ [clk_d rst_n_d test_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ encoder_in
.model encoder_in adc_bridge in_low={dvdd*0.5} in_high={dvdd*0.5} rise_delay=1e-12 fall_delay=1e-12

* Run the RTL
* Icarus maps the leftmost bit of a vector port to the first node, so therm
* and the codes are listed from the top bit down.
alogic [clk_d rst_n_d test_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [dout3_d dout2_d dout1_d dout0_d tout3_d tout2_d tout1_d tout0_d tstb_d]
+ encoder_rtl
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/encoder.vvp"] delay=1e-12

* Drive the outputs
aoutputs [clk_d dout3_d dout2_d dout1_d dout0_d tout3_d tout2_d tout1_d tout0_d tstb_d]
+ [DCLK DOUT3 DOUT2 DOUT1 DOUT0 TOUT3 TOUT2 TOUT1 TOUT0 TSTB]
+ encoder_out
.model encoder_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd*0.5} t_rise=1e-12 t_fall=1e-12

.ends encoder
