* March C- from the BIST RTL in d_cosim against the whole register file, shared by both halves
.include harness.spice
.include generated/preset_zero.spice

* Clock at 100 MHz with 100 ps edges. Reset is released and TM raised while
* CLK is low, away from its edges.
Vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
Vrst rst_src 0 pwl(0 0 12n 0 12.1n {vdd})
Vtm tm_src 0 pwl(0 0 22n 0 22.1n {vdd})

* The BIST in Icarus, whose .model each half gives. Its outputs move 0.5 ns
* after CLK, for the clock to output delay of the routed block, and every
* bridge has its delay set.
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Vectors map most significant bit first: CLK RST_N TM Q[15:0]
* A Q bit between in_low and in_high reaches Icarus as X, and bist_cosim
* counts it as a mismatch at the read's capture, never as a 0. The test of
* tests/test_bist_result.py runs these two bridge models on a mid-rail Q.
aclk [clk rst_src tm_src] [d_clk d_rst d_tm] to_logic
aq [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic
* RF_WE RF_RE RF_WA[3:0] RF_RA[3:0] RF_D[15:0] BIST_DONE BIST_FAIL BIST_ADDR[3:0]
abist [d_clk d_rst d_tm d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_we d_re d_wa3 d_wa2 d_wa1 d_wa0 d_ra3 d_ra2 d_ra1 d_ra0 d_d15 d_d14
+ d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_done d_fail d_addr3 d_addr2 d_addr1 d_addr0] bist_rtl

* Onto the register file's pin buffers, and the results onto nodes of their own
ato0 [d_we d_re d_wa3 d_wa2 d_wa1 d_wa0 d_ra3 d_ra2] [we_src re_src wa3_src wa2_src wa1_src wa0_src ra3_src ra2_src] to_pin
ato8 [d_ra1 d_ra0 d_d15 d_d14 d_d13 d_d12 d_d11 d_d10] [ra1_src ra0_src d15_src d14_src d13_src d12_src d11_src d10_src] to_pin
ato16 [d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2] [d9_src d8_src d7_src d6_src d5_src d4_src d3_src d2_src] to_pin
ato24 [d_d1 d_d0 d_done d_fail d_addr3 d_addr2 d_addr1 d_addr0] [d1_src d0_src done fail addr3 addr2 addr1 addr0] to_pin

.save v(clk) v(done) v(fail) v(addr3) v(addr2) v(addr1) v(addr0) v(vdd) i(vdd)

