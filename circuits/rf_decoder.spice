* rf_decoder: 4 to 16 NAND-NOR decoder with clocked wordline drivers, used for both ports

* Local gates. Junctions: contacted ends 0.29 um long, shared diffusion 0.21 um.
.subckt rf_decoder_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_decoder_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.21} ad={wn*0.29} ps={2*wn+0.42} pd={2*wn+0.58}
XMNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.21} ps={2*wn+0.58} pd={2*wn+0.42}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

.subckt rf_decoder_nor2 A B Y VDD VSS wn=0.42 wp=1.26
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*wn+0.58} pd={2*wn+0.58}
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.21} ps={2*wp+0.58} pd={2*wp+0.42}
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.21} ad={wp*0.29} ps={2*wp+0.42} pd={2*wp+0.58}
.ends

* One row: select from the NOR, clock at the last NAND, then the driver.
* A drawn wordline carries 16 cells' gates and 27.2 fF of wire, and this
* driver gives it a rising edge of about 200 ps from 10 % to 90 % at ss.
.subckt rf_decoder_row PL QH CLK CUT WL VDD VSS
XSEL PL QH SEL VDD VSS rf_decoder_nor2
XGATE SEL CLK WLB VDD VSS rf_decoder_nand2 wn=1.0 wp=0.84
XDRV WLB WL VDD VSS rf_decoder_inv wn=1.26 wp=2.52
* wordline cut, about three times as strong as the driver's 2.52 um PMOS, so
* that the row falls below the read stack's threshold while the driver still
* holds it up
XCUT WL CUT VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

.subckt rf_decoder A0 A1 A2 A3 CLK CUT WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* Address complements
XI0 A0 A0B VDD VSS rf_decoder_inv
XI1 A1 A1B VDD VSS rf_decoder_inv
XI2 A2 A2B VDD VSS rf_decoder_inv
XI3 A3 A3B VDD VSS rf_decoder_inv

* Predecode, active low. Each line feeds four NOR gates.
XPL0 A1B A0B PL0 VDD VSS rf_decoder_nand2
XPL1 A1B A0 PL1 VDD VSS rf_decoder_nand2
XPL2 A1 A0B PL2 VDD VSS rf_decoder_nand2
XPL3 A1 A0 PL3 VDD VSS rf_decoder_nand2
XQH0 A3B A2B QH0 VDD VSS rf_decoder_nand2
XQH1 A3B A2 QH1 VDD VSS rf_decoder_nand2
XQH2 A3 A2B QH2 VDD VSS rf_decoder_nand2
XQH3 A3 A2 QH3 VDD VSS rf_decoder_nand2

* Rows
XR0 PL0 QH0 CLK CUT WL0 VDD VSS rf_decoder_row
XR1 PL1 QH0 CLK CUT WL1 VDD VSS rf_decoder_row
XR2 PL2 QH0 CLK CUT WL2 VDD VSS rf_decoder_row
XR3 PL3 QH0 CLK CUT WL3 VDD VSS rf_decoder_row
XR4 PL0 QH1 CLK CUT WL4 VDD VSS rf_decoder_row
XR5 PL1 QH1 CLK CUT WL5 VDD VSS rf_decoder_row
XR6 PL2 QH1 CLK CUT WL6 VDD VSS rf_decoder_row
XR7 PL3 QH1 CLK CUT WL7 VDD VSS rf_decoder_row
XR8 PL0 QH2 CLK CUT WL8 VDD VSS rf_decoder_row
XR9 PL1 QH2 CLK CUT WL9 VDD VSS rf_decoder_row
XR10 PL2 QH2 CLK CUT WL10 VDD VSS rf_decoder_row
XR11 PL3 QH2 CLK CUT WL11 VDD VSS rf_decoder_row
XR12 PL0 QH3 CLK CUT WL12 VDD VSS rf_decoder_row
XR13 PL1 QH3 CLK CUT WL13 VDD VSS rf_decoder_row
XR14 PL2 QH3 CLK CUT WL14 VDD VSS rf_decoder_row
XR15 PL3 QH3 CLK CUT WL15 VDD VSS rf_decoder_row

* Wire estimates until drawn: predecode lines run 16 rows (about 30 um of metal 2)
CW_PL0 PL0 VSS 4f
CW_PL1 PL1 VSS 4f
CW_PL2 PL2 VSS 4f
CW_PL3 PL3 VSS 4f
CW_QH0 QH0 VSS 4f
CW_QH1 QH1 VSS 4f
CW_QH2 QH2 VSS 4f
CW_QH3 QH3 VSS 4f
CW_CLK CLK VSS 6f
.ends
