* rf_ctrl: clock tree, input latches, precharge, gated read clock, self-timed write pulse, write driver enable and write-through

.subckt rf_ctrl_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_ctrl_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.21} ad={wn*0.29} ps={2*wn+0.42} pd={2*wn+0.58}
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.21} ps={2*wn+0.58} pd={2*wn+0.42}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_ctrl_nand3 A B C Y VDD VSS wn=0.84 wp=0.84
XMNA Y A MIDA VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.21} ad={wn*0.29} ps={2*wn+0.42} pd={2*wn+0.58}
XMNB MIDA B MIDB VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.21} ad={wn*0.21} ps={2*wn+0.42} pd={2*wn+0.42}
XMNC MIDB C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.21} ps={2*wn+0.58} pd={2*wn+0.42}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_ctrl_nor2 A B Y VDD VSS wn=0.42 wp=0.84
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.21} ps={2*wp+0.58} pd={2*wp+0.42}
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.21} ad={wp*0.29} ps={2*wp+0.42} pd={2*wp+0.58}
.ends

* Y is high when A equals B. AB and BB are the complements.
.subckt rf_ctrl_xnor A AB B BB Y VDD VSS
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XMN2 N1 BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.088 ps=1.42 pd=1.26
XMN3 Y AB N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XMN4 N2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.088 ps=1.42 pd=1.26
XMP1 P A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.176 ps=2.26 pd=0.42
XMP2 P BB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.176 ps=2.26 pd=0.42
XMP3 Y AB P VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.176 ad=0.244 ps=0.42 pd=2.26
XMP4 Y B P VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.176 ad=0.244 ps=0.42 pd=2.26
.ends

* Transparent while EN is high (ENB low). The feedback inverter is clocked so
* that the input gate never fights it.
.subckt rf_ctrl_latch D Q EN ENB VDD VSS
XTN D EN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XTP D ENB X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XFWD X XB VDD VSS rf_ctrl_inv
XFBN X ENB FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XFBN2 FN XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.088 ps=1.42 pd=1.26
XFBP X EN FP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.088 ad=0.122 ps=1.26 pd=1.42
XFBP2 FP XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.088 ps=1.42 pd=1.26
XOUT XB Q VDD VSS rf_ctrl_inv
.ends

.subckt rf_ctrl CLK WE RE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WAL0 WAL1 WAL2 WAL3 RAL0 RAL1 RAL2 RAL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WCLK WEN RCLK PRE_N BYPASS_N LOAD VDD VSS

* Clock tree. The input latches close on the first stage, so the hold time
* only has to cover one inverter; 28 latches load each phase.
XCK1 CLK CK1B VDD VSS rf_ctrl_inv wn=2.0 wp=4.0
XCK2 CK1B CK2 VDD VSS rf_ctrl_inv wn=2.0 wp=4.0
XCK3 CK2 CK3B VDD VSS rf_ctrl_inv wn=1.0 wp=2.0

* Precharge released two stages after CK2, ahead of any wordline
XPR PRE_N_B PRE_N VDD VSS rf_ctrl_inv wn=1.5 wp=3.0
XPRB CK2 PRE_N_B VDD VSS rf_ctrl_inv wn=0.84 wp=1.68

* Input latches, transparent while CLK is low
XLWE WE WEL CK1B CK2 VDD VSS rf_ctrl_latch
XLRE RE REL CK1B CK2 VDD VSS rf_ctrl_latch
XLWA0 WA0 WAL0 CK1B CK2 VDD VSS rf_ctrl_latch
XLWA1 WA1 WAL1 CK1B CK2 VDD VSS rf_ctrl_latch
XLWA2 WA2 WAL2 CK1B CK2 VDD VSS rf_ctrl_latch
XLWA3 WA3 WAL3 CK1B CK2 VDD VSS rf_ctrl_latch
XLRA0 RA0 RAL0 CK1B CK2 VDD VSS rf_ctrl_latch
XLRA1 RA1 RAL1 CK1B CK2 VDD VSS rf_ctrl_latch
XLRA2 RA2 RAL2 CK1B CK2 VDD VSS rf_ctrl_latch
XLRA3 RA3 RAL3 CK1B CK2 VDD VSS rf_ctrl_latch
XLD0 D0 DL0 CK1B CK2 VDD VSS rf_ctrl_latch
XLD1 D1 DL1 CK1B CK2 VDD VSS rf_ctrl_latch
XLD2 D2 DL2 CK1B CK2 VDD VSS rf_ctrl_latch
XLD3 D3 DL3 CK1B CK2 VDD VSS rf_ctrl_latch
XLD4 D4 DL4 CK1B CK2 VDD VSS rf_ctrl_latch
XLD5 D5 DL5 CK1B CK2 VDD VSS rf_ctrl_latch
XLD6 D6 DL6 CK1B CK2 VDD VSS rf_ctrl_latch
XLD7 D7 DL7 CK1B CK2 VDD VSS rf_ctrl_latch
XLD8 D8 DL8 CK1B CK2 VDD VSS rf_ctrl_latch
XLD9 D9 DL9 CK1B CK2 VDD VSS rf_ctrl_latch
XLD10 D10 DL10 CK1B CK2 VDD VSS rf_ctrl_latch
XLD11 D11 DL11 CK1B CK2 VDD VSS rf_ctrl_latch
XLD12 D12 DL12 CK1B CK2 VDD VSS rf_ctrl_latch
XLD13 D13 DL13 CK1B CK2 VDD VSS rf_ctrl_latch
XLD14 D14 DL14 CK1B CK2 VDD VSS rf_ctrl_latch
XLD15 D15 DL15 CK1B CK2 VDD VSS rf_ctrl_latch

* Enables latched again on the clock that they gate. The first latches reopen
* one stage before CK2 falls, so an enable raised while CLK is high would
* otherwise glitch the gated clock at the falling edge.
XLWE2 WEL WEG CK3B CK2 VDD VSS rf_ctrl_latch
XLRE2 REL REG CK3B CK2 VDD VSS rf_ctrl_latch

* Gated read clock
XRG REG CK2 RCLKB VDD VSS rf_ctrl_nand2 wn=1.0 wp=1.0
XRD RCLKB RCLK VDD VSS rf_ctrl_inv wn=2.0 wp=4.0

* Gated write clock and self-timed pulse. Seven 0.6 um long inverters set
* the width, about 1.45 ns at tt, so that the pulse ends well before the
* falling edge at the slow corner.
XWG WEG CK2 WRAWB VDD VSS rf_ctrl_nand2 wn=1.0 wp=1.0
XWR WRAWB WRAW VDD VSS rf_ctrl_inv wn=0.84 wp=1.68
XDL1 WRAW DL1N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL2 DL1N DL2N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL3 DL2N DL3N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL4 DL3N DL4N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL5 DL4N DL5N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL6 DL5N DL6N VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
XDL7 DL6N WENDB VDD VSS rf_ctrl_inv wn=0.42 wp=0.42 l=0.6
* twice as strong as before, since it now drives the enable gate as well
XWP WRAW WENDB WCLKB VDD VSS rf_ctrl_nand2 wn=2.0 wp=2.0
* decoder clock inputs, replica row and spine, half the load that it had with the drivers on it
XWD WCLKB WCLK VDD VSS rf_ctrl_inv wn=1.26 wp=2.52

* Replica write wordline. Its NAND and driver are those of rf_decoder_row
* with the row select tied high, and the line carries the load of a written
* row, 16 pass gates on a low bitline, 16 on a high one and the wire.
XRWG VDD WCLK REPLICA_WWLB VDD VSS rf_ctrl_nand2 wn=1.0 wp=0.84
XRWD REPLICA_WWLB REPLICA_WWL VDD VSS rf_ctrl_inv wn=1.26 wp=2.52

* Pass gates on a low bitline
XRLL0 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL1 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL2 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL3 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL4 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL5 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL6 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL7 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL8 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL9 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL10 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL11 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL12 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL13 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL14 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLL15 VSS REPLICA_WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Pass gates on a high bitline
XRLH0 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH1 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH2 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH3 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH4 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH5 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH6 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH7 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH8 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH9 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH10 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH11 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH12 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH13 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH14 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRLH15 VDD REPLICA_WWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* the wire and coupling that the drawn array extracts on each write wordline, 23.7 fF
CW_REPLICA_WWL REPLICA_WWL VSS 23.7f

* minimum size, so that it adds little to the replica's load
XRWS REPLICA_WWL REPLICA_OFF VDD VSS rf_ctrl_inv

* Write driver enable, WCLK or the replica wordline. It rises with WCLK, so
* that the bitlines are driven before the wordline rises, and falls only once
* the replica wordline is off, so that the drivers hold the bitlines until
* the written row has closed. The replica input sits next to the output,
* since it is the one that ends the pulse.
* PMOS as strong as the old WCLK driver's for an earlier start, NMOS pair for the release alone
XWE REPLICA_OFF WCLKB WEN VDD VSS rf_ctrl_nand2 wn=2.0 wp=4.0

* Write-through compare on the first-rank outputs, which hold still while
* CLK is high, so MATCH_NOW is valid for the whole high phase.
XIWA0 WAL0 WALB0 VDD VSS rf_ctrl_inv
XIWA1 WAL1 WALB1 VDD VSS rf_ctrl_inv
XIWA2 WAL2 WALB2 VDD VSS rf_ctrl_inv
XIWA3 WAL3 WALB3 VDD VSS rf_ctrl_inv
XIRA0 RAL0 RALB0 VDD VSS rf_ctrl_inv
XIRA1 RAL1 RALB1 VDD VSS rf_ctrl_inv
XIRA2 RAL2 RALB2 VDD VSS rf_ctrl_inv
XIRA3 RAL3 RALB3 VDD VSS rf_ctrl_inv
XEQ0 WAL0 WALB0 RAL0 RALB0 EQ0 VDD VSS rf_ctrl_xnor
XEQ1 WAL1 WALB1 RAL1 RALB1 EQ1 VDD VSS rf_ctrl_xnor
XEQ2 WAL2 WALB2 RAL2 RALB2 EQ2 VDD VSS rf_ctrl_xnor
XEQ3 WAL3 WALB3 RAL3 RALB3 EQ3 VDD VSS rf_ctrl_xnor
XMA EQ0 EQ1 EQ2 MATCHA_B VDD VSS rf_ctrl_nand3
XMB EQ3 WEL REL MATCHB_B VDD VSS rf_ctrl_nand3
XMN MATCHA_B MATCHB_B MATCH_NOW VDD VSS rf_ctrl_nor2

* Match held from the high phase until the next rising edge, because the
* sense latch's outputs stay up for up to 3 ns after the falling edge. Its
* clocks are those of the input latches swapped, so it closes as they open,
* about seven gates before a new address could reach it.
XLMATCH MATCH_NOW MATCH CK2 CK1B VDD VSS rf_ctrl_latch
* 16 columns of two 0.84 um NMOS and two 0.42 um PMOS gates
XBYP MATCH BYPASS_N VDD VSS rf_ctrl_inv wn=1.0 wp=2.0

* Load pulse, the write pulse on a match. It takes the unlatched match, so
* a match held from the previous cycle cannot load the new data.
XLDG WCLK MATCH_NOW LOAD_B VDD VSS rf_ctrl_nand2 wn=0.84 wp=0.84
* 16 columns of two 0.84 um NMOS gates
XLDD LOAD_B LOAD VDD VSS rf_ctrl_inv wn=1.0 wp=2.0

* Wire estimates until drawn: clock spines along 31 latches and across 16 columns
* The drawn sense column carries about 4 fF of PRE_N a column on its own
* track, so these estimates hold only while the whole circuit runs the
* schematic column.
CW_CK1B CK1B VSS 20f
CW_CK2 CK2 VSS 20f
CW_PRE PRE_N VSS 15f
CW_RCLK RCLK VSS 10f
CW_WCLK WCLK VSS 20f
CW_WEN WEN VSS 20f
CW_BYPASS BYPASS_N VSS 15f
CW_LOAD LOAD VSS 15f
.ends
