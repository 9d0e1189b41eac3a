* Latch offset by sensitivity: one latch on the extracted column and the decoupled VREF line
* The model's bench writes the deck that includes this file after the kit
* header, the cells, the cut column (rf_column) and rf_sense_shifted, whose
* gate sources are set by .param shift_NAME.

Vdd vdd 0 {vdd}

* VREF line, bench source through 1 kOhm onto the on-chip decoupling
Vref vref_src 0 {vdd-0.3}
Rref vref_src vref 1k
XCREF0 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF1 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF2 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF3 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF4 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF5 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF6 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF7 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF8 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF9 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
CW_VREF vref 0 10f

* The extracted column, idle: wordlines low, write bitlines parked high
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd rbl vdd 0 rf_column

* Controls through kit buffers
Vsae sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Vpre pre_in 0 {vdd}
Xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

* Latch under test, its Q on a flop input and wire
XDUT rbl vref sae pre_n q vdd 0 rf_sense_shifted
Vclkff clk_ff 0 0
Xff clk_ff q 0 0 vdd vdd q_ff sky130_fd_sc_hd__dfxtp_1
Cq q 0 10f

* RBL start against VREF, set by .ic with the precharge off
.param dv=0
.ic v(rbl)={vdd-0.3+dv} v(xdut.hold)=0 v(xdut.hold_b)={vdd}
