* rf_replica: replica read row and bitline with a 3-bit switched load, firing SAE

.subckt rf_replica_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_replica_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.21} ad={wn*0.29} ps={2*wn+0.42} pd={2*wn+0.58}
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.21} ps={2*wn+0.58} pd={2*wn+0.42}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

* One load unit: four read-stack drains, so that the load tracks the cells'
* junctions over corners. The gates sit at VSS like an unselected row.
.subckt rf_replica_unit N VSS
XD0 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD1 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD2 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD3 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
.ends

* Transmission gate, so that a unit charges to the full supply and joins the
* bitline from the start of the discharge at every corner.
.subckt rf_replica_switch A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends

.subckt rf_replica RCLK PRE_N TRIM0 TRIM1 TRIM2 SAE VDD VSS

* Replica wordline, the same gates as a decoder row after its select
XGATE VDD RCLK RWLRB VDD VSS rf_replica_nand2 wn=1.0 wp=0.84
XDRV RWLRB RWLR VDD VSS rf_replica_inv wn=1.26 wp=2.52

* Discharge cells: read stack held on through QB
XA0 VSS RWLR VDD VDD RBLR QA0 VDD VDD VSS rf_bitcell
XA1 VSS RWLR VDD VDD RBLR QA1 VDD VDD VSS rf_bitcell

* Bitline load: cells of the other rows, read stack off
XB0 VSS VSS VDD VDD RBLR QB0 VSS VDD VSS rf_bitcell
XB1 VSS VSS VDD VDD RBLR QB1 VSS VDD VSS rf_bitcell
XB2 VSS VSS VDD VDD RBLR QB2 VSS VDD VSS rf_bitcell
XB3 VSS VSS VDD VDD RBLR QB3 VSS VDD VSS rf_bitcell
XB4 VSS VSS VDD VDD RBLR QB4 VSS VDD VSS rf_bitcell
XB5 VSS VSS VDD VDD RBLR QB5 VSS VDD VSS rf_bitcell
XB6 VSS VSS VDD VDD RBLR QB6 VSS VDD VSS rf_bitcell
XB7 VSS VSS VDD VDD RBLR QB7 VSS VDD VSS rf_bitcell
XB8 VSS VSS VDD VDD RBLR QB8 VSS VDD VSS rf_bitcell
XB9 VSS VSS VDD VDD RBLR QB9 VSS VDD VSS rf_bitcell
XB10 VSS VSS VDD VDD RBLR QB10 VSS VDD VSS rf_bitcell
XB11 VSS VSS VDD VDD RBLR QB11 VSS VDD VSS rf_bitcell
XB12 VSS VSS VDD VDD RBLR QB12 VSS VDD VSS rf_bitcell
XB13 VSS VSS VDD VDD RBLR QB13 VSS VDD VSS rf_bitcell

* Wordline load: the rest of the replica row, read bitlines tied high
XC0 VSS RWLR VDD VDD VDD QC0 VSS VDD VSS rf_bitcell
XC1 VSS RWLR VDD VDD VDD QC1 VSS VDD VSS rf_bitcell
XC2 VSS RWLR VDD VDD VDD QC2 VSS VDD VSS rf_bitcell
XC3 VSS RWLR VDD VDD VDD QC3 VSS VDD VSS rf_bitcell
XC4 VSS RWLR VDD VDD VDD QC4 VSS VDD VSS rf_bitcell
XC5 VSS RWLR VDD VDD VDD QC5 VSS VDD VSS rf_bitcell
XC6 VSS RWLR VDD VDD VDD QC6 VSS VDD VSS rf_bitcell
XC7 VSS RWLR VDD VDD VDD QC7 VSS VDD VSS rf_bitcell
XC8 VSS RWLR VDD VDD VDD QC8 VSS VDD VSS rf_bitcell
XC9 VSS RWLR VDD VDD VDD QC9 VSS VDD VSS rf_bitcell
XC10 VSS RWLR VDD VDD VDD QC10 VSS VDD VSS rf_bitcell
XC11 VSS RWLR VDD VDD VDD QC11 VSS VDD VSS rf_bitcell
XC12 VSS RWLR VDD VDD VDD QC12 VSS VDD VSS rf_bitcell
XC13 VSS RWLR VDD VDD VDD QC13 VSS VDD VSS rf_bitcell

* Wire estimates, equal to a real read bitline and wordline until drawn
CW_RBLR RBLR VSS 4f
CW_RWLR RWLR VSS 11f

* Precharge, the same device as a column's
XPRE RBLR PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Trim load, binary weighted. Code 0 is the fastest.
XT0 TRIM0 TRIM0B VDD VSS rf_replica_inv
XT1 TRIM1 TRIM1B VDD VSS rf_replica_inv
XT2 TRIM2 TRIM2B VDD VSS rf_replica_inv
XS0 RBLR L0 TRIM0 TRIM0B VDD VSS rf_replica_switch
XS1 RBLR L1 TRIM1 TRIM1B VDD VSS rf_replica_switch
XS2 RBLR L2 TRIM2 TRIM2B VDD VSS rf_replica_switch
XU0 L0 VSS rf_replica_unit
XU1 L1 VSS rf_replica_unit
XU2 L1 VSS rf_replica_unit
XU3 L2 VSS rf_replica_unit
XU4 L2 VSS rf_replica_unit
XU5 L2 VSS rf_replica_unit
XU6 L2 VSS rf_replica_unit

* Detector and SAE driver, three stages tapered into 16 latches
XDET RBLR DETB VDD VSS rf_replica_inv wn=0.42 wp=0.84
XSA1 DETB SAEB VDD VSS rf_replica_inv wn=1.2 wp=2.4
XSA2 SAEB SAE VDD VSS rf_replica_inv wn=3.6 wp=7.2
CW_SAE SAE VSS 12f
.ends
