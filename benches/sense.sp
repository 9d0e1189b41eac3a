sense: read distance at sense enable, row 5 against the opposite word in every other row
.include harness.spice
.include preset_sense.spice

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

.save v(clk) v(vref) v(xrf.sae) v(xrf.rbl0) v(xrf.rbl1) v(xrf.rbl2) v(xrf.rbl3) v(xrf.rbl4) v(xrf.rbl5) v(xrf.rbl6) v(xrf.rbl7) v(xrf.rbl8) v(xrf.rbl9) v(xrf.rbl10) v(xrf.rbl11) v(xrf.rbl12) v(xrf.rbl13) v(xrf.rbl14) v(xrf.rbl15)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 0.1n 9.5n 0 10p

* Bitlines and VREF at the rising edge of SAE
.meas tran tsae when v(xrf.sae)='vdd/2' rise=1
.meas tran vref_sae find v(vref) at=tsae
.meas tran rbl0_sae find v(xrf.rbl0) at=tsae
.meas tran rbl1_sae find v(xrf.rbl1) at=tsae
.meas tran rbl2_sae find v(xrf.rbl2) at=tsae
.meas tran rbl3_sae find v(xrf.rbl3) at=tsae
.meas tran rbl4_sae find v(xrf.rbl4) at=tsae
.meas tran rbl5_sae find v(xrf.rbl5) at=tsae
.meas tran rbl6_sae find v(xrf.rbl6) at=tsae
.meas tran rbl7_sae find v(xrf.rbl7) at=tsae
.meas tran rbl8_sae find v(xrf.rbl8) at=tsae
.meas tran rbl9_sae find v(xrf.rbl9) at=tsae
.meas tran rbl10_sae find v(xrf.rbl10) at=tsae
.meas tran rbl11_sae find v(xrf.rbl11) at=tsae
.meas tran rbl12_sae find v(xrf.rbl12) at=tsae
.meas tran rbl13_sae find v(xrf.rbl13) at=tsae
.meas tran rbl14_sae find v(xrf.rbl14) at=tsae
.meas tran rbl15_sae find v(xrf.rbl15) at=tsae

* Signed distance of each column: a stored 1 must sit above VREF, a stored 0 below
.meas tran dist0 param='(1-2*flip)*(rbl0_sae-vref_sae)'
.meas tran dist1 param='(2*flip-1)*(rbl1_sae-vref_sae)'
.meas tran dist2 param='(1-2*flip)*(rbl2_sae-vref_sae)'
.meas tran dist3 param='(2*flip-1)*(rbl3_sae-vref_sae)'
.meas tran dist4 param='(1-2*flip)*(rbl4_sae-vref_sae)'
.meas tran dist5 param='(2*flip-1)*(rbl5_sae-vref_sae)'
.meas tran dist6 param='(1-2*flip)*(rbl6_sae-vref_sae)'
.meas tran dist7 param='(2*flip-1)*(rbl7_sae-vref_sae)'
.meas tran dist8 param='(1-2*flip)*(rbl8_sae-vref_sae)'
.meas tran dist9 param='(2*flip-1)*(rbl9_sae-vref_sae)'
.meas tran dist10 param='(1-2*flip)*(rbl10_sae-vref_sae)'
.meas tran dist11 param='(2*flip-1)*(rbl11_sae-vref_sae)'
.meas tran dist12 param='(1-2*flip)*(rbl12_sae-vref_sae)'
.meas tran dist13 param='(2*flip-1)*(rbl13_sae-vref_sae)'
.meas tran dist14 param='(1-2*flip)*(rbl14_sae-vref_sae)'
.meas tran dist15 param='(2*flip-1)*(rbl15_sae-vref_sae)'
.meas tran distance_mv param='1000*min(dist0,min(dist1,min(dist2,min(dist3,min(dist4,min(dist5,min(dist6,min(dist7,min(dist8,min(dist9,min(dist10,min(dist11,min(dist12,min(dist13,min(dist14,dist15)))))))))))))))'

* Decisions latched on Q
.meas tran q0_end find v(q0) at=9.4n
.meas tran q1_end find v(q1) at=9.4n
.meas tran q2_end find v(q2) at=9.4n
.meas tran q3_end find v(q3) at=9.4n
.meas tran q4_end find v(q4) at=9.4n
.meas tran q5_end find v(q5) at=9.4n
.meas tran q6_end find v(q6) at=9.4n
.meas tran q7_end find v(q7) at=9.4n
.meas tran q8_end find v(q8) at=9.4n
.meas tran q9_end find v(q9) at=9.4n
.meas tran q10_end find v(q10) at=9.4n
.meas tran q11_end find v(q11) at=9.4n
.meas tran q12_end find v(q12) at=9.4n
.meas tran q13_end find v(q13) at=9.4n
.meas tran q14_end find v(q14) at=9.4n
.meas tran q15_end find v(q15) at=9.4n
.meas tran read_errors param='abs((q0_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q1_end > vdd/2 ? 1 : 0) - flip) + abs((q2_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q3_end > vdd/2 ? 1 : 0) - flip) + abs((q4_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q5_end > vdd/2 ? 1 : 0) - flip) + abs((q6_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q7_end > vdd/2 ? 1 : 0) - flip) + abs((q8_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q9_end > vdd/2 ? 1 : 0) - flip) + abs((q10_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q11_end > vdd/2 ? 1 : 0) - flip) + abs((q12_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q13_end > vdd/2 ? 1 : 0) - flip) + abs((q14_end > vdd/2 ? 1 : 0) - (1-flip)) + abs((q15_end > vdd/2 ? 1 : 0) - flip)'

.control
run
alterparam flip=1
reset
run
.endc
