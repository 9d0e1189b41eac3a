* rf_sense: read bitline precharge, double-tail sense latch, output latch and driver
.subckt rf_sense RBL VREF SAE PRE_N Q VDD VSS

* RBL precharge
* 15 fF from 0 to VDD in well under 3 ns at ss, 1.62 V, -40 C
XPRE RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* local SAE complement
* one inverter load on the shared SAE line
XSAEBN sae_b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSAEBP sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* local sharp SAE for the first-stage tail
* The tail turns on only after the first-stage reset PMOS are off, so that their
* mismatch does not enter the comparison while SAE is still rising.
* High-threshold PMOS here and in the output latch and Q driver, because these
* sit off in standby, and at minimum length a standard PMOS leaks about 9 nA
* per um at ff, 85 C.
XSAEFN sae_f sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XSAEFP sae_f sae_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* slow compensation clock
* long PMOS so that sae_d rises with the first-stage discharge, not ahead of it
XSAEDN sae_d sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAEDP sae_d sae_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* first stage, input pair and tail
* 0.9 um2 of gate each. With 0.4 um2 the pair still set most of the offset,
* 35 mV sigma at sf. Larger gates load the floating RBL and raise its kick.
XINR dn RBL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 as=0.435 ad=0.435 ps=3.58 pd=3.58
XINV dp VREF tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 as=0.435 ad=0.435 ps=3.58 pd=3.58
* weak tail, so that dn and dp fall over about 150 ps and the second stage sees them
XTAIL tail sae_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* first stage reset
XRSTN dn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRSTP dp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* kickback compensation
* An input device draws channel charge from its gate as the tail and then its drain fall.
* These devices give charge back from channels that vanish as sae_f and then sae_d rise,
* identical on both inputs. Both scale with the input pair's gate area.
XCER sae_f RBL sae_f VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.225 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
XCEV sae_f VREF sae_f VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.225 as=0.1827 ad=0.1827 ps=1.84 pd=1.84
XCLR sae_d RBL sae_d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 as=0.435 ad=0.435 ps=3.58 pd=3.58
XCLV sae_d VREF sae_d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 as=0.435 ad=0.435 ps=3.58 pd=3.58

* second stage tail
* Wide, so that the latch regenerates before the first stage has lost its
* difference. A standard 1.0 um device gave 27.6 mV offset sigma at sf, this
* one 17.3 mV.
XTOP top sae_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* second stage latch
* l=0.3 on the NMOS, because minimum NMOS in this kit mismatch by about 55 mV.
* Low-threshold PMOS, because at sf, 1.62 V, -40 C a 10 mV shift on one
* standard PMOS moved the offset by 46 mV while the pair barely regenerated.
* The low-threshold pair moves it by 14 mV.
XLPP outp outn top VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLPN outn outp top VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLNP outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLNN outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* second stage input and reset
XSWP outp dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSWN outn dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* output SR latch, set by outp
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
