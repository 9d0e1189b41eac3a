* Known couplings of RBL3: 2 fF to VSS in two pieces, one written with the
* node order reversed, 0.5 fF to WBL3 in attofarads and 1e-16 F to RWL0
.subckt known RBL3 WBL3 RWL0 VSS
X0 RBL3 RWL0 mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 RBL3 VSS 1.5f
C1 VSS RBL3 0.5f
C2 WBL3 RBL3 500a
C3 RBL3 RWL0 1e-16
C4 WBL3 VSS 9f
.ends
