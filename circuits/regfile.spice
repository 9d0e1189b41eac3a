* regfile: welkin-regfile top level, 16 words by 16 bits, one write and one read port

.subckt regfile CLK WE RE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM0 TRIM1 TRIM2 VREF VDD VSS

* Control and decoders
XCTRL CLK WE RE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WAL0 WAL1 WAL2 WAL3 RAL0 RAL1 RAL2 RAL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WCLK WEN RCLK PRE_N BYPASS_N LOAD VDD VSS rf_ctrl
XWDEC WAL0 WAL1 WAL2 WAL3 WCLK VSS WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS rf_decoder
XRDEC RAL0 RAL1 RAL2 RAL3 RCLKW CUT RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS rf_decoder

* Array
XARRAY WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS rf_array

* Write drivers
XWDRV0 WEN DL0 WBL0 WBLB0 VDD VSS rf_wdrv
XWDRV1 WEN DL1 WBL1 WBLB1 VDD VSS rf_wdrv
XWDRV2 WEN DL2 WBL2 WBLB2 VDD VSS rf_wdrv
XWDRV3 WEN DL3 WBL3 WBLB3 VDD VSS rf_wdrv
XWDRV4 WEN DL4 WBL4 WBLB4 VDD VSS rf_wdrv
XWDRV5 WEN DL5 WBL5 WBLB5 VDD VSS rf_wdrv
XWDRV6 WEN DL6 WBL6 WBLB6 VDD VSS rf_wdrv
XWDRV7 WEN DL7 WBL7 WBLB7 VDD VSS rf_wdrv
XWDRV8 WEN DL8 WBL8 WBLB8 VDD VSS rf_wdrv
XWDRV9 WEN DL9 WBL9 WBLB9 VDD VSS rf_wdrv
XWDRV10 WEN DL10 WBL10 WBLB10 VDD VSS rf_wdrv
XWDRV11 WEN DL11 WBL11 WBLB11 VDD VSS rf_wdrv
XWDRV12 WEN DL12 WBL12 WBLB12 VDD VSS rf_wdrv
XWDRV13 WEN DL13 WBL13 WBLB13 VDD VSS rf_wdrv
XWDRV14 WEN DL14 WBL14 WBLB14 VDD VSS rf_wdrv
XWDRV15 WEN DL15 WBL15 WBLB15 VDD VSS rf_wdrv

* Sense columns
XSENSE0 RBL0 VREF SAE PRE_N BYPASS_N LOAD WBL0 WBLB0 Q0 VDD VSS rf_sense
XSENSE1 RBL1 VREF SAE PRE_N BYPASS_N LOAD WBL1 WBLB1 Q1 VDD VSS rf_sense
XSENSE2 RBL2 VREF SAE PRE_N BYPASS_N LOAD WBL2 WBLB2 Q2 VDD VSS rf_sense
XSENSE3 RBL3 VREF SAE PRE_N BYPASS_N LOAD WBL3 WBLB3 Q3 VDD VSS rf_sense
XSENSE4 RBL4 VREF SAE PRE_N BYPASS_N LOAD WBL4 WBLB4 Q4 VDD VSS rf_sense
XSENSE5 RBL5 VREF SAE PRE_N BYPASS_N LOAD WBL5 WBLB5 Q5 VDD VSS rf_sense
XSENSE6 RBL6 VREF SAE PRE_N BYPASS_N LOAD WBL6 WBLB6 Q6 VDD VSS rf_sense
XSENSE7 RBL7 VREF SAE PRE_N BYPASS_N LOAD WBL7 WBLB7 Q7 VDD VSS rf_sense
XSENSE8 RBL8 VREF SAE PRE_N BYPASS_N LOAD WBL8 WBLB8 Q8 VDD VSS rf_sense
XSENSE9 RBL9 VREF SAE PRE_N BYPASS_N LOAD WBL9 WBLB9 Q9 VDD VSS rf_sense
XSENSE10 RBL10 VREF SAE PRE_N BYPASS_N LOAD WBL10 WBLB10 Q10 VDD VSS rf_sense
XSENSE11 RBL11 VREF SAE PRE_N BYPASS_N LOAD WBL11 WBLB11 Q11 VDD VSS rf_sense
XSENSE12 RBL12 VREF SAE PRE_N BYPASS_N LOAD WBL12 WBLB12 Q12 VDD VSS rf_sense
XSENSE13 RBL13 VREF SAE PRE_N BYPASS_N LOAD WBL13 WBLB13 Q13 VDD VSS rf_sense
XSENSE14 RBL14 VREF SAE PRE_N BYPASS_N LOAD WBL14 WBLB14 Q14 VDD VSS rf_sense
XSENSE15 RBL15 VREF SAE PRE_N BYPASS_N LOAD WBL15 WBLB15 Q15 VDD VSS rf_sense

* Replica timing
XREPLICA RCLK PRE_N TRIM0 TRIM1 TRIM2 SAE CUT RCLKW VDD VSS rf_replica

* VREF decoupling, about 2 pF of gate: ten 5 x 5 um NMOS in inversion.
XCREF0 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF3 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF4 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF5 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF6 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF7 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF8 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCREF9 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
CW_VREF VREF VSS 10f
.ends
