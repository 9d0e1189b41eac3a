* Read path: controller, read decoder, replica and two extracted columns with their sense latches
* The model's bench writes the deck that includes this file after the kit
* header, the cells, the cut column (rf_column) and these parameters:
*   rwl_wire  wire of each RWL that the two columns do not carry, so that
*             with them it carries the array's whole wordline, F
*   wwl_wire  the same for each WWL

* Supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* Reference through 1 kOhm onto the on-chip decoupling, as in the register file.
* vref_shift moves it for the decision margin.
.param vref_shift=0
Vref vref_src 0 {vdd-0.3+vref_shift}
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

* Trim code, static pins through kit buffers
.param code=4
.param trim0={code-2*floor(code/2)} trim1={floor(code/2)-2*floor(code/4)} trim2={floor(code/4)}
Vtrim0 trim0_src 0 {trim0*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}
Xbtrim0 trim0_src 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xbtrim1 trim1_src 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xbtrim2 trim2_src 0 0 vddb vddb trim2 sky130_fd_sc_hd__buf_2

* Clock pin, one rising edge after 1 ns of precharge
Vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
Xbclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
Vre re_src 0 {vdd}
Xbre re_src 0 0 vddb vddb re sky130_fd_sc_hd__buf_2
Vwe we_src 0 0
Xbwe we_src 0 0 vddb vddb we sky130_fd_sc_hd__buf_2

* Read address 5, the row that the sense bench reads too
Vra0 ra0_src 0 {vdd}
Vra1 ra1_src 0 0
Vra2 ra2_src 0 {vdd}
Vra3 ra3_src 0 0
Xbra0 ra0_src 0 0 vddb vddb ra0 sky130_fd_sc_hd__buf_2
Xbra1 ra1_src 0 0 vddb vddb ra1 sky130_fd_sc_hd__buf_2
Xbra2 ra2_src 0 0 vddb vddb ra2 sky130_fd_sc_hd__buf_2
Xbra3 ra3_src 0 0 vddb vddb ra3 sky130_fd_sc_hd__buf_2

* Controller: the real clock tree, latches and precharge
XCTRL clk we re 0 0 0 0 ra0 ra1 ra2 ra3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wal0 wal1 wal2 wal3 ral0 ral1 ral2 ral3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wclk wen rclk pre_n bypass_n load vdd 0 rf_ctrl

* Read decoder
XRDEC ral0 ral1 ral2 ral3 rclkw cut rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 rf_decoder

* Replica
XREP rclk pre_n trim0 trim1 trim2 sae cut rclkw vdd 0 rf_replica

* Two copies of the extracted column. Column a holds 0 in the selected row and
* 1 elsewhere, column b the opposite, so that each read has the worst data in
* the other rows. Write wordlines low and write bitlines parked high.
XCOLA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd rbla vdd 0 rf_column
XCOLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd rblb vdd 0 rf_column

* The rest of each wordline's wire, from the extraction
CRWL0 rwl0 0 {rwl_wire}
CRWL1 rwl1 0 {rwl_wire}
CRWL2 rwl2 0 {rwl_wire}
CRWL3 rwl3 0 {rwl_wire}
CRWL4 rwl4 0 {rwl_wire}
CRWL5 rwl5 0 {rwl_wire}
CRWL6 rwl6 0 {rwl_wire}
CRWL7 rwl7 0 {rwl_wire}
CRWL8 rwl8 0 {rwl_wire}
CRWL9 rwl9 0 {rwl_wire}
CRWL10 rwl10 0 {rwl_wire}
CRWL11 rwl11 0 {rwl_wire}
CRWL12 rwl12 0 {rwl_wire}
CRWL13 rwl13 0 {rwl_wire}
CRWL14 rwl14 0 {rwl_wire}
CRWL15 rwl15 0 {rwl_wire}

* and their read stacks in the selected row, each storing 0 on its own
* bitline, which falls as a column reading 0 does and pulls on the
* wordline through the stack's gate. The whole word reads 0, so that the
* wordline carries the most of that pull.
.subckt readpath_stack RBL RWL VSS
XRA RBL RWL MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.1218 ps=1.26 pd=1.42
XRD MID RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0882 ps=1.42 pd=1.26
.ends
XST0 rbl0 rwl5 0 readpath_stack
XST1 rbl1 rwl5 0 readpath_stack
XST2 rbl2 rwl5 0 readpath_stack
XST3 rbl3 rwl5 0 readpath_stack
XST4 rbl4 rwl5 0 readpath_stack
XST5 rbl5 rwl5 0 readpath_stack
XST6 rbl6 rwl5 0 readpath_stack
XST7 rbl7 rwl5 0 readpath_stack
XST8 rbl8 rwl5 0 readpath_stack
XST9 rbl9 rwl5 0 readpath_stack
XST10 rbl10 rwl5 0 readpath_stack
XST11 rbl11 rwl5 0 readpath_stack
XST12 rbl12 rwl5 0 readpath_stack
XST13 rbl13 rwl5 0 readpath_stack

* Sense columns of the two columns under test
XSA rbla vref sae pre_n vdd 0 vdd vdd qa vdd 0 rf_sense
XSB rblb vref sae pre_n vdd 0 vdd vdd qb vdd 0 rf_sense

* The other fourteen columns' sense columns on SAE and VREF, each with the
* rest of its bitline, the array's read-bitline capacitance at ss (rbl_cap)
.subckt readpath_latch RBL VREF SAE PRE_N VDD VSS
CW_RBL RBL VSS 10.4f
XS RBL VREF SAE PRE_N VDD VSS VDD VDD Q VDD VSS rf_sense
.ends
XL0 rbl0 vref sae pre_n vdd 0 readpath_latch
XL1 rbl1 vref sae pre_n vdd 0 readpath_latch
XL2 rbl2 vref sae pre_n vdd 0 readpath_latch
XL3 rbl3 vref sae pre_n vdd 0 readpath_latch
XL4 rbl4 vref sae pre_n vdd 0 readpath_latch
XL5 rbl5 vref sae pre_n vdd 0 readpath_latch
XL6 rbl6 vref sae pre_n vdd 0 readpath_latch
XL7 rbl7 vref sae pre_n vdd 0 readpath_latch
XL8 rbl8 vref sae pre_n vdd 0 readpath_latch
XL9 rbl9 vref sae pre_n vdd 0 readpath_latch
XL10 rbl10 vref sae pre_n vdd 0 readpath_latch
XL11 rbl11 vref sae pre_n vdd 0 readpath_latch
XL12 rbl12 vref sae pre_n vdd 0 readpath_latch
XL13 rbl13 vref sae pre_n vdd 0 readpath_latch
