* rf_sense: read bitline precharge, sampling latch, output latch and driver
.subckt rf_sense RBL VREF SAE PRE_N BYPASS_N LOAD WBL WBLB Q VDD VSS

* RBL precharge
* 15 fF from 0 to VDD in well under 3 ns at ss, 1.62 V, -40 C
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator, its own leaf so that the offset bench keeps its schematic
* Its tail clock sae_f is a port, so that benches probe it by one name in
* the schematic and in the extracted column.
XLATCH RBL VREF SAE PRE_N outp outn sae_f VDD VSS rf_latch

* output SR latch, set by outp
* High-threshold PMOS here and in the Q driver, because these sit off in
* standby, and at minimum length a standard PMOS leaks about 9 nA per um at
* ff, 85 C.
* On a write-through cycle BYPASS_N is low from the rising edge to the next
* one, so outp and outn are cut off while the latch decides on the cell
* being written, and LOAD writes the column's data instead.
XSRAN hold_b outp sran VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the input device, so that the cut-off costs a normal read little
XSRAC sran BYPASS_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSRBN hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSRAP sra outp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21
* holds sra up while outp is cut off
XSRAB sra BYPASS_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSRBP hold_b hold sra VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=0.21 pd=2.26
XSSAN hold outn ssan VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSSAC ssan BYPASS_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSSBN hold hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSSAP ssa outn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21
XSSAB ssa BYPASS_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSSBP hold hold_b ssa VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=0.21 pd=2.26

* write-through load, the write bitlines onto the SR latch while LOAD is high
* The write bitlines carry the data only during the write pulse and are
* parked high otherwise, so the column takes no load from the data latches,
* whose outputs follow the pins while CLK is low. Both stacks conduct
* until the driver has pulled one bitline down, and the one on the high
* bitline then sets the latch.
* Two 0.84 um in series overcome the 0.84 um high-threshold pull-up pair.
XLSD hold_b WBL lset VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLSL lset LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLRD hold WBLB lreset VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLRL lreset LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Q driver
* flop D input plus about 10 fF of wire
XQN Q hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XQP Q hold_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends rf_sense
