Replica read path, SAE delay against trim code

* Supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* Trim code, static pins through kit buffers
.param code=4
.param trim0={code-2*floor(code/2)} trim1={floor(code/2)-2*floor(code/4)} trim2={floor(code/4)}
Vtrim0 trim0_src 0 {trim0*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}
Xbtrim0 trim0_src 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xbtrim1 trim1_src 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xbtrim2 trim2_src 0 0 vddb vddb trim2 sky130_fd_sc_hd__buf_2

* Clock pin, one rising edge after 2 ns of precharge
Vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
Xbclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
Vre re_src 0 {vdd}
Xbre re_src 0 0 vddb vddb re sky130_fd_sc_hd__buf_2

* The controller itself makes RCLK and PRE_N, so that the replica sees the
* real clock tree and latch loads. WE is low and every address and data bit
* is 0, so only the read clock fires.
Vwe we_src 0 0
Xbwe we_src 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
XCTRL clk we re 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wal0 wal1 wal2 wal3 ral0 ral1 ral2 ral3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ wclk wen rclk pre_n bypass_n load vdd 0 rf_ctrl

* Read decoder on RCLK, row 0 selected. Its wordlines only load their own drivers here.
XRDEC ral0 ral1 ral2 ral3 rclkw cut rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 rf_decoder

* Device under test
XREP rclk pre_n trim0 trim1 trim2 sae cut rclkw vdd 0 rf_replica

* SAE load: 16 sense latches. Their bitlines sit at a stored 0 and a stored 1 in
* turn, and VREF comes through 1 kOhm, so both input pairs are biased as in a read.
Vrbl1 rbl1_src 0 {vdd}
Vrbl0 rbl0_src 0 {vdd-0.6}
Vref vref_src 0 {vdd-0.3}
Rr0 rbl1_src rbl_0 1k
Rr1 rbl0_src rbl_1 1k
Rr2 rbl1_src rbl_2 1k
Rr3 rbl0_src rbl_3 1k
Rr4 rbl1_src rbl_4 1k
Rr5 rbl0_src rbl_5 1k
Rr6 rbl1_src rbl_6 1k
Rr7 rbl0_src rbl_7 1k
Rr8 rbl1_src rbl_8 1k
Rr9 rbl0_src rbl_9 1k
Rr10 rbl1_src rbl_10 1k
Rr11 rbl0_src rbl_11 1k
Rr12 rbl1_src rbl_12 1k
Rr13 rbl0_src rbl_13 1k
Rr14 rbl1_src rbl_14 1k
Rr15 rbl0_src rbl_15 1k
Rv0 vref_src vref_0 1k
Rv1 vref_src vref_1 1k
Rv2 vref_src vref_2 1k
Rv3 vref_src vref_3 1k
Rv4 vref_src vref_4 1k
Rv5 vref_src vref_5 1k
Rv6 vref_src vref_6 1k
Rv7 vref_src vref_7 1k
Rv8 vref_src vref_8 1k
Rv9 vref_src vref_9 1k
Rv10 vref_src vref_10 1k
Rv11 vref_src vref_11 1k
Rv12 vref_src vref_12 1k
Rv13 vref_src vref_13 1k
Rv14 vref_src vref_14 1k
Rv15 vref_src vref_15 1k
XS0 rbl_0 vref_0 sae pre_n vdd 0 vdd vdd q0 vdd 0 rf_sense
XS1 rbl_1 vref_1 sae pre_n vdd 0 vdd vdd q1 vdd 0 rf_sense
XS2 rbl_2 vref_2 sae pre_n vdd 0 vdd vdd q2 vdd 0 rf_sense
XS3 rbl_3 vref_3 sae pre_n vdd 0 vdd vdd q3 vdd 0 rf_sense
XS4 rbl_4 vref_4 sae pre_n vdd 0 vdd vdd q4 vdd 0 rf_sense
XS5 rbl_5 vref_5 sae pre_n vdd 0 vdd vdd q5 vdd 0 rf_sense
XS6 rbl_6 vref_6 sae pre_n vdd 0 vdd vdd q6 vdd 0 rf_sense
XS7 rbl_7 vref_7 sae pre_n vdd 0 vdd vdd q7 vdd 0 rf_sense
XS8 rbl_8 vref_8 sae pre_n vdd 0 vdd vdd q8 vdd 0 rf_sense
XS9 rbl_9 vref_9 sae pre_n vdd 0 vdd vdd q9 vdd 0 rf_sense
XS10 rbl_10 vref_10 sae pre_n vdd 0 vdd vdd q10 vdd 0 rf_sense
XS11 rbl_11 vref_11 sae pre_n vdd 0 vdd vdd q11 vdd 0 rf_sense
XS12 rbl_12 vref_12 sae pre_n vdd 0 vdd vdd q12 vdd 0 rf_sense
XS13 rbl_13 vref_13 sae pre_n vdd 0 vdd vdd q13 vdd 0 rf_sense
XS14 rbl_14 vref_14 sae pre_n vdd 0 vdd vdd q14 vdd 0 rf_sense
XS15 rbl_15 vref_15 sae pre_n vdd 0 vdd vdd q15 vdd 0 rf_sense

.save v(vdd) v(clk) v(rclk) v(pre_n) v(sae) v(xrep.rblr) v(xrep.rwlr)

* Every code in one run. The measures live here, because a .meas that uses a
* parameter fails when ngspice prints it again after alterparam.
.control
set min_step = 1e9
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  tran 10p 7n 0 10p
  let half = v(vdd)[0]/2
  meas tran t_clk when v(clk)=$&half rise=1
  meas tran t_pre when v(pre_n)=$&half rise=1
  meas tran t_rclk when v(rclk)=$&half rise=1
  meas tran t_rwl when v(xrep.rwlr)=$&half rise=1
  meas tran t_sae when v(sae)=$&half rise=1
  let delay_ns = 1e9*(t_sae - t_rclk)
  echo "sae_delay_code{$code}_ns = $&delay_ns"
  if $code eq 4
    let pin_ns = 1e9*(t_sae - t_clk)
    let rwl_ns = 1e9*(t_sae - t_rwl)
    let lead_ps = 1e12*(t_rclk - t_pre)
    echo "sae_delay_ns = $&delay_ns"
    echo "clk_to_sae_ns = $&pin_ns"
    echo "rwl_to_sae_ns = $&rwl_ns"
    echo "precharge_lead_ps = $&lead_ps"
  end
  if $code gt 0
    let step_ps = 1000*(delay_ns - $previous)
    if step_ps lt $min_step
      set min_step = "$&step_ps"
    end
  end
  set previous = "$&delay_ns"
end
echo "min_step_ps = $min_step"
.endc
