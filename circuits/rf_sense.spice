* rf_sense: read bitline precharge, sampling latch, output latch and driver
.subckt rf_sense RBL VREF SAE PRE_N Q VDD VSS

* RBL precharge
* 15 fF from 0 to VDD in well under 3 ns at ss, 1.62 V, -40 C
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator, its own leaf so that the offset bench keeps its schematic
XLATCH RBL VREF SAE PRE_N outp outn VDD VSS rf_latch

* output SR latch, set by outp
* High-threshold PMOS here and in the Q driver, because these sit off in
* standby, and at minimum length a standard PMOS leaks about 9 nA per um at
* ff, 85 C.
XSRAN hold_b outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSRBN hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSRAP sra outp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21
XSRBP hold_b hold sra VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=0.21 pd=2.26
XSSAN hold outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSSBN hold hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSSAP ssa outn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21
XSSBP hold hold_b ssa VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=0.21 pd=2.26

* Q driver
* flop D input plus about 10 fF of wire
XQN Q hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XQP Q hold_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends rf_sense
