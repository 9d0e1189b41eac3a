rf_sense drawn column input offset

* The drawn column with its extracted wiring in place of the lone rf_latch,
* so that the output latch is the load and the precharge device is the
* column's own. The read bitline load is offset.sp's: 16 idle cells and the
* column's metal.
.param rbl_wire_cap=5.5f

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* VREF line, bench source through 1 kOhm onto about 2 pF of MOS decoupling
VREFSRC vref_src 0 {vdd-0.3}
RREF vref_src vref 1k
XDEC0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC5 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC6 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC7 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC8 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XDEC9 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* read bitline column, 16 idle cells and the column's metal
* The cell's schematic comes from its own file. Listed as a cell of this
* configuration, it would be one without a layout, and the row would stand
* on the schematic.
.include "$ROOT/circuits/rf_bitcell.spice"
XCELL0 vss vss vdd vdd rbl cell0_q cell0_qb vdd vss rf_bitcell
XCELL1 vss vss vdd vdd rbl cell1_q cell1_qb vdd vss rf_bitcell
XCELL2 vss vss vdd vdd rbl cell2_q cell2_qb vdd vss rf_bitcell
XCELL3 vss vss vdd vdd rbl cell3_q cell3_qb vdd vss rf_bitcell
XCELL4 vss vss vdd vdd rbl cell4_q cell4_qb vdd vss rf_bitcell
XCELL5 vss vss vdd vdd rbl cell5_q cell5_qb vdd vss rf_bitcell
XCELL6 vss vss vdd vdd rbl cell6_q cell6_qb vdd vss rf_bitcell
XCELL7 vss vss vdd vdd rbl cell7_q cell7_qb vdd vss rf_bitcell
XCELL8 vss vss vdd vdd rbl cell8_q cell8_qb vdd vss rf_bitcell
XCELL9 vss vss vdd vdd rbl cell9_q cell9_qb vdd vss rf_bitcell
XCELL10 vss vss vdd vdd rbl cell10_q cell10_qb vdd vss rf_bitcell
XCELL11 vss vss vdd vdd rbl cell11_q cell11_qb vdd vss rf_bitcell
XCELL12 vss vss vdd vdd rbl cell12_q cell12_qb vdd vss rf_bitcell
XCELL13 vss vss vdd vdd rbl cell13_q cell13_qb vdd vss rf_bitcell
XCELL14 vss vss vdd vdd rbl cell14_q cell14_qb vdd vss rf_bitcell
XCELL15 vss vss vdd vdd rbl cell15_q cell15_qb vdd vss rf_bitcell
CRBLWIRE rbl vss {rbl_wire_cap}

* SAE through a kit buffer. PRE_N is high from the start, so the precharge
* is off, the first-stage tail is enabled and the .ic on RBL holds.
VSAEIN sae_in 0 PWL(0 0 0.2n 0 0.3n {vdd})
XBSAE sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* device under test, no bypass or load, write bitlines parked high
XDUT rbl vref sae vdd vdd vss vdd vdd q vdd vss rf_sense

* RBL start against VREF, set by .ic with the precharge off
.param dv=0
.ic v(rbl)={vdd-0.3+dv}
* column cells store 0 (QB high), the state in which each read stack draws most from RBL
.ic v(cell0_q)=0 v(cell0_qb)={vdd} v(cell1_q)=0 v(cell1_qb)={vdd} v(cell2_q)=0 v(cell2_qb)={vdd} v(cell3_q)=0 v(cell3_qb)={vdd}
+ v(cell4_q)=0 v(cell4_qb)={vdd} v(cell5_q)=0 v(cell5_qb)={vdd} v(cell6_q)=0 v(cell6_qb)={vdd} v(cell7_q)=0 v(cell7_qb)={vdd}
+ v(cell8_q)=0 v(cell8_qb)={vdd} v(cell9_q)=0 v(cell9_qb)={vdd} v(cell10_q)=0 v(cell10_qb)={vdd} v(cell11_q)=0 v(cell11_qb)={vdd}
+ v(cell12_q)=0 v(cell12_qb)={vdd} v(cell13_q)=0 v(cell13_qb)={vdd} v(cell14_q)=0 v(cell14_qb)={vdd} v(cell15_q)=0 v(cell15_qb)={vdd}

.control
* Binary search, 7 halvings of a 384 mV window, to 3 mV. The drawn column
* adds a mean of about 20 to 35 mV to the schematic latch's, and the window
* leaves more than ten of the schematic's sigma beyond that.
setplot const
let window = 0.192
let lo = -window
let hi = window
let k = 0
while k < 7
  setplot const
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p 1.3n
  meas tran outp_end find v(xdut.outp) at=1.25n
  let qhigh = outp_end / v(vdd)[0]
  set decision = $&qhigh
  setplot const
  if $decision > 0.5
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let threshold = (lo + hi) / 2
let offset_mv = threshold * 1000

* A threshold at the window's edge is no measurement. The figure is then
* left out, so that the row fails instead of taking a clipped value.
let edge = window - 2 * (hi - lo)
let clipped = abs(threshold) gt edge
set clipped = $&clipped
if $clipped
  echo offset search stopped at the window edge, no figure
else
  echo offset_mv = $&const.offset_mv
end
.endc
.end
