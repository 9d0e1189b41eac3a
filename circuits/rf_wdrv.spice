* rf_wdrv: write-bitline driver for one column

.subckt rf_wdrv WEN D WBL WBLB VDD VSS

* data inverter
* long PMOS, since it is off in standby whenever D is high and a short one leaks nanoamperes
XPDI DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, off current 15 pA
XNDI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* WBL = NAND(WEN, DB), parked high while WEN is low
* the output sits at VDD in standby, so these short PMOS see no drain voltage and do not leak
XPWBL1 WBL WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* as the other parallel PMOS
XPWBL2 WBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair twice the pass-gate width, holding WBL near 0 against the cell while writing
XNWBL1 WBL WEN NWBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.1764 ad=0.2436 ps=2.1 pd=2.26
* as the other series NMOS
XNWBL2 NWBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1764 ps=2.26 pd=2.1

* WBLB = NAND(WEN, D), parked high while WEN is low
* as the WBL side
XPWBLB1 WBLB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* as the WBL side
XPWBLB2 WBLB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* as the WBL side
XNWBLB1 WBLB WEN NWBLB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.1764 ad=0.2436 ps=2.1 pd=2.26
* as the WBL side
XNWBLB2 NWBLB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1764 ps=2.26 pd=2.1

.ends rf_wdrv
