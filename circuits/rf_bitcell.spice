* rf_bitcell: 8T register-file cell, 6T storage and a two-transistor read stack

.subckt rf_bitcell WWL RWL WBL WBLB RBL Q QB VDD VSS

* pull-ups
* HVT and 0.35 um long for write margin at fs, 85 C, and 5 pA off at ff, 85 C
XPUQ Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as the other pull-up
XPUQB QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pull-downs
* 0.42 um as every strip of the cell, minimum length leaks 15 pA at ff, 85 C
XPDQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as the other pull-down
XPDQB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pass gates
* own strip, 0.47 um from the pull-down's and joined to it at Q by the strap in local interconnect
* 0.42 um as every strip of the cell, and minimum length for write strength
XPGQ WBL WWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as the other pass gate
XPGQB WBLB WWL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* read stack
* minimum size, far above the 10 uA read current needed at ss, 1.62 V, -40 C
XRD RMID QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0882 ps=1.42 pd=1.26
* minimum size, 15 pA off at ff, 85 C with RD on
XRA RBL RWL RMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.1218 ps=1.26 pd=1.42

.ends rf_bitcell
