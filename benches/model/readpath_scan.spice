* Read path at every trim code: SAE time, both bitlines and VREF at SAE, and both decisions
.save v(vdd) v(clk) v(rclk) v(pre_n) v(rwl5) v(sae) v(rbla) v(rblb) v(vref) v(xrep.rblr)
.save v(xsa.outp) v(xsa.outn) v(xsb.outp) v(xsb.outn)
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  tran 10p 3.4n 0 10p
  let half = v(vdd)[0]/2
  meas tran t_clk when v(clk)=$&half rise=1
  meas tran t_rclk when v(rclk)=$&half rise=1
  * The cut stops the wordline below VDD, so its edge is timed between 10 %
  * and 90 % of its own peak. Its midpoint is taken at VDD/2, where the
  * model's ramp crosses, unless the peak stays below it, as under a weak
  * driver, and then at half the peak.
  meas tran rwl_peak max v(rwl5)
  let low = 0.1*rwl_peak
  let high = 0.9*rwl_peak
  let mid = half
  if rwl_peak lt half
    let mid = 0.5*rwl_peak
  end
  meas tran t_rwl when v(rwl5)=$&mid rise=1
  meas tran t_rwl_low when v(rwl5)=$&low rise=1
  meas tran t_rwl_high when v(rwl5)=$&high rise=1
  meas tran t_sae when v(sae)=$&half rise=1
  * The replica cuts the wordline two stages ahead of SAE, so the bitline
  * reading 0 stops falling before the latch samples it.
  meas tran t_rwl_fall when v(rwl5)=$&mid fall=1
  meas tran t_rwl_fall_high when v(rwl5)=$&high fall=1
  meas tran t_rwl_fall_low when v(rwl5)=$&low fall=1
  * Precharge at RWL's 10 % point, before any cell conducts. SAE may fire
  * before RWL's midpoint when the wordline is slow.
  meas tran v_pre find v(rbla) at=$&t_rwl_low
  meas tran v_pre_one find v(rblb) at=$&t_rwl_low
  meas tran v_zero find v(rbla) at=$&t_sae
  meas tran v_one find v(rblb) at=$&t_sae
  meas tran v_ref find v(vref) at=$&t_sae
  * Each latch's decision, positive for a 1. Q itself settles after this
  * moment at ss, 85 C, still well within the access limit.
  meas tran zero_outp find v(xsa.outp) at=3.35n
  meas tran zero_outn find v(xsa.outn) at=3.35n
  meas tran one_outp find v(xsb.outp) at=3.35n
  meas tran one_outn find v(xsb.outn) at=3.35n
  let decision_zero = zero_outp - zero_outn
  let decision_one = one_outp - one_outn
  echo "readpath code $code t_clk $&t_clk t_rclk $&t_rclk t_rwl $&t_rwl t_sae $&t_sae t_rwl_low $&t_rwl_low t_rwl_high $&t_rwl_high t_rwl_fall $&t_rwl_fall t_rwl_fall_high $&t_rwl_fall_high t_rwl_fall_low $&t_rwl_fall_low rwl_peak $&rwl_peak v_pre $&v_pre v_pre_one $&v_pre_one v_zero $&v_zero v_one $&v_one v_ref $&v_ref decision_zero $&decision_zero decision_one $&decision_one"
  * Code 4's wordline drives the sampled cells of the spread bench
  if $code eq 4
    set wr_singlescale
    set wr_vecnames
    wrdata readpath_code4.txt v(rwl5) v(sae) v(rbla) v(rblb) v(vref)
    unset wr_singlescale
    unset wr_vecnames
  end
end
.endc
