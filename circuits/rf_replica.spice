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

.subckt rf_replica_nor2 A B Y VDD VSS wn=0.42 wp=1.26
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.21} ps={2*wp+0.58} pd={2*wp+0.42}
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.21} ad={wp*0.29} ps={2*wp+0.42} pd={2*wp+0.58}
.ends

* One load unit: 22 read-stack drains, so that the load tracks the cells'
* junctions over corners. The gates sit at VSS like an unselected row.
* 22 rather than 16, so that four steps below code 4 reach the failing
* boundary at ss while code 4 keeps its distance at fs.
.subckt rf_replica_unit N VSS
XD0 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD1 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD2 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD3 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD4 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD5 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD6 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD7 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD8 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD9 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD10 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD11 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD12 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD13 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD14 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD15 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD16 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD17 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD18 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD19 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD20 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XD21 N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
.ends

* One trim step: a load unit behind a transmission gate, so that the unit
* charges to the full supply and joins the bitline from the start of the
* discharge at every corner.
.subckt rf_replica_step RBL EN ENB VDD VSS
* minimum, it only conducts once the bitline has fallen a threshold
XN RBL EN L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* carries the unit's charge in the first 50 ps, when the NMOS is still off
XP RBL ENB L VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XU L VSS rf_replica_unit
.ends

.subckt rf_replica RCLK PRE_N TRIM0 TRIM1 TRIM2 SAE DETB RCLKW VDD VSS

* Read wordline clock, stopped by the detector
* RCLKW falls one stage after DETB rises and turns off the selected row's
* driver, against which the row's cut device has pulled since DETB rose.
* drives both NORs' series PMOS and NMOS, 17 um of gate
XWI RCLK RCLKB VDD VSS rf_replica_inv wn=1.5 wp=3.0
* 16 decoder rows and about 6 fF of wire
XWD RCLKB DETB RCLKW VDD VSS rf_replica_nor2 wn=2.0 wp=8.0

* Replica wordline
* Its own NOR on the same inputs as RCLKW drives it, one stage ahead of a
* decoder row, because the detector and the SAE driver take three stages
* after the replica bitline trips while the latch must sample the bitline
* early in its fall.
XRWD RCLKB DETB RWLR VDD VSS rf_replica_nor2 wn=1.0 wp=6.0

* Discharge cells: read stack held on through QB.
* Seven cells, so that at ss the lowest code fires SAE before a column reading
* 0 has fallen far enough. With four the column had swung 0.81 V at ss at
* code 4 and every code passed, and with six code 0 missed the margin by only
* 0.2 mV.
XA0 VSS RWLR VDD VDD RBLR QA0 VDD VDD VSS rf_bitcell
XA1 VSS RWLR VDD VDD RBLR QA1 VDD VDD VSS rf_bitcell
XA2 VSS RWLR VDD VDD RBLR QA2 VDD VDD VSS rf_bitcell
XA3 VSS RWLR VDD VDD RBLR QA3 VDD VDD VSS rf_bitcell
XA4 VSS RWLR VDD VDD RBLR QA4 VDD VDD VSS rf_bitcell
XA5 VSS RWLR VDD VDD RBLR QA5 VDD VDD VSS rf_bitcell
XA6 VSS RWLR VDD VDD RBLR QA6 VDD VDD VSS rf_bitcell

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

* Wire of the drawn array's read bitline (RBL7, 6.73 fF) and read wordline
* (RWL5, 27.2 fF), from its extraction, until the replica is drawn
CW_RBLR RBLR VSS 6.7f
CW_RWLR RWLR VSS 27.2f

* Precharge, the same device as a column's
XPRE RBLR PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Trim load, binary weighted. Code 0 is the fastest.
* Bit b repeats the same step 2^b times, so that the switch junctions scale
* with the load and the weights stay binary. With one switch a bit, code 3
* came out slower than code 4.
XT0 TRIM0 TRIM0B VDD VSS rf_replica_inv
XT1 TRIM1 TRIM1B VDD VSS rf_replica_inv
XT2 TRIM2 TRIM2B VDD VSS rf_replica_inv
* Six steps always on, so that code 0 behaves as code 6 would without them.
* The wordline cut stops a bitline reading 0 where the latch compares it,
* and without them the stored 0 had not yet passed VREF at code 3 at ss and
* fs. With five, cells with the kit's mismatch kept only 39 mV of read
* margin at code 4 at sf.
XF5 RBLR VDD VSS VDD VSS rf_replica_step
XF4 RBLR VDD VSS VDD VSS rf_replica_step
XF0 RBLR VDD VSS VDD VSS rf_replica_step
XF1 RBLR VDD VSS VDD VSS rf_replica_step
XF2 RBLR VDD VSS VDD VSS rf_replica_step
XF3 RBLR VDD VSS VDD VSS rf_replica_step
XL0_0 RBLR TRIM0 TRIM0B VDD VSS rf_replica_step
XL1_0 RBLR TRIM1 TRIM1B VDD VSS rf_replica_step
XL1_1 RBLR TRIM1 TRIM1B VDD VSS rf_replica_step
XL2_0 RBLR TRIM2 TRIM2B VDD VSS rf_replica_step
XL2_1 RBLR TRIM2 TRIM2B VDD VSS rf_replica_step
XL2_2 RBLR TRIM2 TRIM2B VDD VSS rf_replica_step
XL2_3 RBLR TRIM2 TRIM2B VDD VSS rf_replica_step

* Detector and SAE driver, three stages into 16 latches, skewed for the rising SAE edge
* Strong PMOS, so that the detector trips early and DETB rises fast. DETB
* also drives the 16 wordline cuts, two stages ahead of SAE, so that a
* bitline reading 0 has stopped by the time the latches' tails conduct.
XDET RBLR DETB VDD VSS rf_replica_inv wn=0.84 wp=10.0
* strong NMOS for the falling SAEB into the 22 um SAE driver
XSA1 DETB SAEB VDD VSS rf_replica_inv wn=3.0 wp=2.0
* About 90 fF of the latches' local inverters, reset gates and wire. A sharp
* edge, because each reset counts as off only at SAE's 90 % point, which must
* come before the tail's clock.
XSA2 SAEB SAE VDD VSS rf_replica_inv wn=4.0 wp=18.0
* Wire estimate along the sense row while the whole circuit runs the
* schematic sense column. The drawn column carries about 2.3 fF of SAE a
* column on its own track.
CW_SAE SAE VSS 12f

* Read wordline cut
* DETB pulls the selected read wordline down at its decoder row while the
* decoder's own clock follows one stage later through RCLKW.
CW_CUT DETB VSS 12f
.ends
