rf_latch input offset and kickback

* Read-bitline metal. The drawn column measures 10.4 fF at ss (row rbl_cap of
* the array's configuration), and these 16 schematic cells 4.9 fF of it, so
* the column's total load is the extracted one.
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

* SAE through a kit buffer
VSAEIN sae_in 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
VPREIN pre_n 0 PWL(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0)
XBSAE sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* the column's precharge device, off, as RBL's junction load
XPRE rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* device under test
XDUT rbl vref sae pre_n outp outn sae_f vdd vss rf_latch

* next stage, the output latch's input gates as in rf_sense
XLOADPN vss outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLOADPP vdd outp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21
XLOADNN vss outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XLOADNP vdd outn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.0882 ps=2.26 pd=0.21

* RBL start against VREF, set by .ic with the precharge off
.param dv=0
.ic v(rbl)={vdd-0.3+dv}
* column cells store 0 (QB high), the state in which each read stack draws most from RBL
.ic v(cell0_q)=0 v(cell0_qb)={vdd} v(cell1_q)=0 v(cell1_qb)={vdd} v(cell2_q)=0 v(cell2_qb)={vdd} v(cell3_q)=0 v(cell3_qb)={vdd}
+ v(cell4_q)=0 v(cell4_qb)={vdd} v(cell5_q)=0 v(cell5_qb)={vdd} v(cell6_q)=0 v(cell6_qb)={vdd} v(cell7_q)=0 v(cell7_qb)={vdd}
+ v(cell8_q)=0 v(cell8_qb)={vdd} v(cell9_q)=0 v(cell9_qb)={vdd} v(cell10_q)=0 v(cell10_qb)={vdd} v(cell11_q)=0 v(cell11_qb)={vdd}
+ v(cell12_q)=0 v(cell12_qb)={vdd} v(cell13_q)=0 v(cell13_qb)={vdd} v(cell14_q)=0 v(cell14_qb)={vdd} v(cell15_q)=0 v(cell15_qb)={vdd}

.control
* Binary search, 12 halvings of a 500 mV window, to 0.12 mV. A 200 mV window clipped
* samples at its edge at ss and sf, which understated the sigma.
setplot const
let window = 0.25
let lo = -window
let hi = window
let k = 0
while k < 12
  setplot const
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p 3n
  meas tran outp_end find v(outp) at=2.9n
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

* kickback, at the threshold
alterparam dv = $&threshold
reset
tran 5p 3n
meas tran rbl_start find v(rbl) at=1n
meas tran rbl_high max v(rbl) from=1n to=2.5n
meas tran rbl_low min v(rbl) from=1n to=2.5n
meas tran vref_start find v(vref) at=1n
meas tran vref_high max v(vref) from=1n to=2.5n
meas tran vref_low min v(vref) from=1n to=2.5n
let rbl_up = rbl_high - rbl_start
let rbl_down = rbl_start - rbl_low
let vref_up = vref_high - vref_start
let vref_down = vref_start - vref_low
if rbl_up > rbl_down
  let kick_rbl_mv = rbl_up * 1000
else
  let kick_rbl_mv = -rbl_down * 1000
end
if vref_up > vref_down
  let kick_vref_mv = vref_up * 1000
else
  let kick_vref_mv = -vref_down * 1000
end

if $clipped
  echo offset search stopped at the window edge, no figure
else
  echo offset_mv = $&const.offset_mv
end
echo kick_rbl_mv = $&kick_rbl_mv
echo kick_vref_mv = $&kick_vref_mv
.endc
.end
