power_blocks: energy of each block over the rw_full pattern, one supply a block
.include generated/regfile_metered.spice
.include generated/rw_full.stim.spice
.include generated/preset_zero.spice

* Block supplies. Vdd feeds what regfile ties to VDD outside the blocks.
Vdd vdd 0 {vdd}
Vdd_ctrl vdd_ctrl 0 {vdd}
Vdd_wdec vdd_wdec 0 {vdd}
Vdd_rdec vdd_rdec 0 {vdd}
Vdd_wdrv vdd_wdrv 0 {vdd}
Vdd_array vdd_array 0 {vdd}
Vdd_sense vdd_sense 0 {vdd}
Vdd_replica vdd_replica 0 {vdd}
Vddb vddb 0 {vdd}

* Reference from the bench through 1 kOhm
Vref vref_src 0 {vdd-0.3}
Rref vref_src vref 1k

* Trim code, static pins
.param trim0=0 trim1=0 trim2=1
Vtrim0 trim0_src 0 {trim0*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}

* Input buffers, as in harness.spice
Xbclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
Xbwe we_src 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
Xbre re_src 0 0 vddb vddb re sky130_fd_sc_hd__buf_2
Xbwa0 wa0_src 0 0 vddb vddb wa0 sky130_fd_sc_hd__buf_2
Xbwa1 wa1_src 0 0 vddb vddb wa1 sky130_fd_sc_hd__buf_2
Xbwa2 wa2_src 0 0 vddb vddb wa2 sky130_fd_sc_hd__buf_2
Xbwa3 wa3_src 0 0 vddb vddb wa3 sky130_fd_sc_hd__buf_2
Xbra0 ra0_src 0 0 vddb vddb ra0 sky130_fd_sc_hd__buf_2
Xbra1 ra1_src 0 0 vddb vddb ra1 sky130_fd_sc_hd__buf_2
Xbra2 ra2_src 0 0 vddb vddb ra2 sky130_fd_sc_hd__buf_2
Xbra3 ra3_src 0 0 vddb vddb ra3 sky130_fd_sc_hd__buf_2
Xbd0 d0_src 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
Xbd1 d1_src 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
Xbd2 d2_src 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
Xbd3 d3_src 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2
Xbd4 d4_src 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_2
Xbd5 d5_src 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_2
Xbd6 d6_src 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_2
Xbd7 d7_src 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_2
Xbd8 d8_src 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_2
Xbd9 d9_src 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_2
Xbd10 d10_src 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_2
Xbd11 d11_src 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_2
Xbd12 d12_src 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_2
Xbd13 d13_src 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_2
Xbd14 d14_src 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_2
Xbd15 d15_src 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_2
Xbtrim0 trim0_src 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xbtrim1 trim1_src 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xbtrim2 trim2_src 0 0 vddb vddb trim2 sky130_fd_sc_hd__buf_2

* Register file, metered
Xrf clk we re wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 vref vdd 0
+ vdd_ctrl vdd_wdec vdd_rdec vdd_wdrv vdd_array vdd_sense vdd_replica regfile_metered

* Each Q drives a flip-flop input and 10 fF of wire
Xff0 clk q0 0 0 vddb vddb ffq0 sky130_fd_sc_hd__dfxtp_1
Cq0 q0 0 10f
Xff1 clk q1 0 0 vddb vddb ffq1 sky130_fd_sc_hd__dfxtp_1
Cq1 q1 0 10f
Xff2 clk q2 0 0 vddb vddb ffq2 sky130_fd_sc_hd__dfxtp_1
Cq2 q2 0 10f
Xff3 clk q3 0 0 vddb vddb ffq3 sky130_fd_sc_hd__dfxtp_1
Cq3 q3 0 10f
Xff4 clk q4 0 0 vddb vddb ffq4 sky130_fd_sc_hd__dfxtp_1
Cq4 q4 0 10f
Xff5 clk q5 0 0 vddb vddb ffq5 sky130_fd_sc_hd__dfxtp_1
Cq5 q5 0 10f
Xff6 clk q6 0 0 vddb vddb ffq6 sky130_fd_sc_hd__dfxtp_1
Cq6 q6 0 10f
Xff7 clk q7 0 0 vddb vddb ffq7 sky130_fd_sc_hd__dfxtp_1
Cq7 q7 0 10f
Xff8 clk q8 0 0 vddb vddb ffq8 sky130_fd_sc_hd__dfxtp_1
Cq8 q8 0 10f
Xff9 clk q9 0 0 vddb vddb ffq9 sky130_fd_sc_hd__dfxtp_1
Cq9 q9 0 10f
Xff10 clk q10 0 0 vddb vddb ffq10 sky130_fd_sc_hd__dfxtp_1
Cq10 q10 0 10f
Xff11 clk q11 0 0 vddb vddb ffq11 sky130_fd_sc_hd__dfxtp_1
Cq11 q11 0 10f
Xff12 clk q12 0 0 vddb vddb ffq12 sky130_fd_sc_hd__dfxtp_1
Cq12 q12 0 10f
Xff13 clk q13 0 0 vddb vddb ffq13 sky130_fd_sc_hd__dfxtp_1
Cq13 q13 0 10f
Xff14 clk q14 0 0 vddb vddb ffq14 sky130_fd_sc_hd__dfxtp_1
Cq14 q14 0 10f
Xff15 clk q15 0 0 vddb vddb ffq15 sky130_fd_sc_hd__dfxtp_1
Cq15 q15 0 10f

.save v(vdd) i(vdd) i(vdd_ctrl) i(vdd_wdec) i(vdd_rdec) i(vdd_wdrv)
.save i(vdd_array) i(vdd_sense) i(vdd_replica)

.control
* Same analysis as rw_full, so that the total matches its power row
tran 0.1n 336n 0 50p

* Averages over rw_full's window, 31 cycles of 10 ns from the second rising
* edge to the last falling edge
meas tran i_top avg i(vdd) from=15n to=325n
meas tran i_ctrl avg i(vdd_ctrl) from=15n to=325n
meas tran i_wdec avg i(vdd_wdec) from=15n to=325n
meas tran i_rdec avg i(vdd_rdec) from=15n to=325n
meas tran i_wdrv avg i(vdd_wdrv) from=15n to=325n
meas tran i_array avg i(vdd_array) from=15n to=325n
meas tran i_sense avg i(vdd_sense) from=15n to=325n
meas tran i_replica avg i(vdd_replica) from=15n to=325n

* Power in mW, and energy a cycle in pJ at the 10 ns period
let volts = v(vdd)[0]
let period_ns = 10
let power_top_mw = -1000*i_top*volts
let power_ctrl_mw = -1000*i_ctrl*volts
let power_wdec_mw = -1000*i_wdec*volts
let power_rdec_mw = -1000*i_rdec*volts
let power_wdrv_mw = -1000*i_wdrv*volts
let power_array_mw = -1000*i_array*volts
let power_sense_mw = -1000*i_sense*volts
let power_replica_mw = -1000*i_replica*volts
let power_total_mw = power_top_mw + power_ctrl_mw + power_wdec_mw + power_rdec_mw + power_wdrv_mw + power_array_mw + power_sense_mw + power_replica_mw
let energy_top_pj = power_top_mw*period_ns
let energy_ctrl_pj = power_ctrl_mw*period_ns
let energy_wdec_pj = power_wdec_mw*period_ns
let energy_rdec_pj = power_rdec_mw*period_ns
let energy_wdrv_pj = power_wdrv_mw*period_ns
let energy_array_pj = power_array_mw*period_ns
let energy_sense_pj = power_sense_mw*period_ns
let energy_replica_pj = power_replica_mw*period_ns
let energy_total_pj = power_total_mw*period_ns

echo "energy_ctrl_pj = $&energy_ctrl_pj"
echo "energy_wdec_pj = $&energy_wdec_pj"
echo "energy_rdec_pj = $&energy_rdec_pj"
echo "energy_wdrv_pj = $&energy_wdrv_pj"
echo "energy_array_pj = $&energy_array_pj"
echo "energy_sense_pj = $&energy_sense_pj"
echo "energy_replica_pj = $&energy_replica_pj"
echo "energy_top_pj = $&energy_top_pj"
echo "energy_total_pj = $&energy_total_pj"
echo "power_ctrl_mw = $&power_ctrl_mw"
echo "power_wdec_mw = $&power_wdec_mw"
echo "power_rdec_mw = $&power_rdec_mw"
echo "power_wdrv_mw = $&power_wdrv_mw"
echo "power_array_mw = $&power_array_mw"
echo "power_sense_mw = $&power_sense_mw"
echo "power_replica_mw = $&power_replica_mw"
echo "power_top_mw = $&power_top_mw"
echo "power_total_mw = $&power_total_mw"
.endc
