sense: read distance at sense enable, row 5 against the opposite word in every other row
.include harness.spice
.include generated/preset_sense.spice

* flip = 0: row 5 holds 0x5555, the rest 0xAAAA, D = 0x0000.
* flip = 1: everything inverted. Row 10 is written in the same cycle, so a
* write bitline of every column falls while its read bitline is sensed.
.param flip=0

* One cycle: read row 5, write row 10
Vclk clk_src 0 pwl(0 0 4.95n 0 5.05n {vdd})
Vwe we_src 0 {vdd}
Vre re_src 0 {vdd}
Vra0 ra0_src 0 {vdd}
Vra1 ra1_src 0 0
Vra2 ra2_src 0 {vdd}
Vra3 ra3_src 0 0
Vwa0 wa0_src 0 0
Vwa1 wa1_src 0 {vdd}
Vwa2 wa2_src 0 0
Vwa3 wa3_src 0 {vdd}
Vd0 d0_src 0 {vdd*flip}
Vd1 d1_src 0 {vdd*flip}
Vd2 d2_src 0 {vdd*flip}
Vd3 d3_src 0 {vdd*flip}
Vd4 d4_src 0 {vdd*flip}
Vd5 d5_src 0 {vdd*flip}
Vd6 d6_src 0 {vdd*flip}
Vd7 d7_src 0 {vdd*flip}
Vd8 d8_src 0 {vdd*flip}
Vd9 d9_src 0 {vdd*flip}
Vd10 d10_src 0 {vdd*flip}
Vd11 d11_src 0 {vdd*flip}
Vd12 d12_src 0 {vdd*flip}
Vd13 d13_src 0 {vdd*flip}
Vd14 d14_src 0 {vdd*flip}
Vd15 d15_src 0 {vdd*flip}

.save v(xrf.rwl5) v(xrf.xsense0.sae_f)
.save v(vdd) v(clk) v(vref) v(xrf.sae) v(xrf.rbl0) v(xrf.rbl1) v(xrf.rbl2) v(xrf.rbl3) v(xrf.rbl4) v(xrf.rbl5) v(xrf.rbl6) v(xrf.rbl7) v(xrf.rbl8) v(xrf.rbl9) v(xrf.rbl10) v(xrf.rbl11) v(xrf.rbl12) v(xrf.rbl13) v(xrf.rbl14) v(xrf.rbl15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Both data polarities in one deck. The measures live in the control block,
* because a .meas that uses a parameter fails when ngspice prints it again
* after alterparam.
.control
foreach flip 0 1
  alterparam flip=$flip
  reset
  tran 0.1n 9.5n 0 20p
  let half = v(vdd)[0]/2
  meas tran tsae when v(xrf.sae)=$&half rise=1
  meas tran vref_sae find v(vref) at=$&tsae

  * Sampling moment. The first-stage tail starts to conduct as sae_f passes
  * 10 % of VDD, and the pair then compares the bitline of that moment. The
  * reset PMOS, gated by SAE, are taken as off only once SAE has passed 90 %.
  let tenth = 0.1*v(vdd)[0]
  let ninety = 0.9*v(vdd)[0]
  meas tran ttail when v(xrf.xsense0.sae_f)=$&tenth rise=1
  meas tran treset when v(xrf.sae)=$&ninety rise=1
  let reset_gap = 1e12*(ttail - treset)
  meas tran trwl when v(xrf.rwl5)=$&half fall=1
  let rwl_after = 1e12*(trwl - tsae)

  let distance = 10
  let errors = 0
  let sample_delay = -1000
  let sample_shift = 0
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    * Even columns of row 5 hold 1 at flip 0, odd columns hold 0
    let stored = ($col % 2 eq 0) ? 1 - $flip : $flip
    meas tran rbl_sae find v(xrf.rbl$col) at=$&tsae
    let dist = (2*stored - 1)*(rbl_sae - vref_sae)
    if dist lt distance
      let distance = dist
    end

    * A bitline reading 0: how far it falls from SAE to the tail's turn-on,
    * and when it passed the level that the pair then sees, less 5 mV
    if stored eq 0
      meas tran rbl_tail find v(xrf.rbl$col) at=$&ttail
      let shift = 1000*abs(rbl_sae - rbl_tail)
      if shift gt sample_shift
        let sample_shift = shift
      end
      let level = rbl_tail + 0.005
      meas tran tlevel when v(xrf.rbl$col)=$&level fall=1
      let delay = 1e12*(tlevel - tsae)
      if delay gt sample_delay
        let sample_delay = delay
      end
    end

    * Each output latch starts at the opposite of its read, so a correct
    * read is a Q that has moved.
    meas tran q_end find v(q$col) at=9.4n
    let read = q_end gt half
    if read ne stored
      let errors = errors + 1
    end
  end
  let distance_mv = 1000*distance
  echo "distance_mv = $&distance_mv"
  echo "read_errors = $&errors"
  echo "sample_delay_ps = $&sample_delay"
  echo "sample_shift_mv = $&sample_shift"
  echo "reset_tail_gap_ps = $&reset_gap"
  echo "rwl_fall_after_sae_ps = $&rwl_after"
end
.endc
