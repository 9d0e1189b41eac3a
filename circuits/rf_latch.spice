* rf_latch: clocked double-tail comparator of RBL with VREF
.subckt rf_latch RBL VREF SAE PRE_N OUTP OUTN SAE_F VDD VSS

* local SAE complement
XSAEBN sae_b SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSAEBP sae_b SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* local sharp SAE for the first-stage tail
* The tail turns on after the wordline cut has stopped the bitline, so the
* pair compares a bitline that no longer moves.
XSAEFN sae_f sae_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XSAEFP sae_f sae_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* first stage, input pair
* 0.9 um2 of gate each. With 0.4 um2 the pair set most of the offset, 35 mV
* sigma at sf.
XINR dn RBL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 as=0.435 ad=0.435 ps=3.58 pd=3.58
XINV dp VREF tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 as=0.435 ad=0.435 ps=3.58 pd=3.58

* first stage tail
* weak, so that dn and dp fall over about 150 ps and the second stage sees them
XTAIL tail sae_f tailp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.0882 ps=1.42 pd=1.26
* opens the tail as precharge starts, before the reset turns on
XTAILP tailp PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.0882 ad=0.2436 ps=1.26 pd=2.26

* kickback compensation
* An input device draws channel charge from its gate as the tail and then
* its drain fall. These channels vanish as sae_f rises and give charge back
* on the tail's own edge, identical on both inputs.
XCER sae_f RBL sae_f VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.225 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCEV sae_f VREF sae_f VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.225 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first stage reset
* Gated by SAE, two stages ahead of the tail. Gated by PRE_N it turned on
* while the second stage was still clocked after the falling edge, and the
* column took 50 % more energy.
XRSTN dn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRSTP dp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* second stage clock, one stage after the tail's
* The second stage's reset devices hold OUTP and OUTN low until dn and dp
* fall, so a tail that conducts before the first stage only costs current.
XSAETN sae_t sae_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
XSAETP sae_t sae_f VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* second stage tail
* Wide, so that the latch regenerates before the first stage has lost its
* difference. A standard 1.0 um device gave 27.6 mV offset sigma at sf, this
* one 17.3 mV.
XTOP top sae_t VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* second stage latch
* l=0.3 on the NMOS, because minimum NMOS in this kit mismatch by about 55 mV.
* Low-threshold PMOS, because at sf, 1.62 V, -40 C a 10 mV shift on one
* standard PMOS moved the offset by 46 mV while the pair barely regenerated.
* The low-threshold pair moves it by 14 mV.
XLPP OUTP OUTN top VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLPN OUTN OUTP top VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XLNN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* second stage input and reset
XSWP OUTP dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSWN OUTN dp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends rf_latch
