* rw_short and rw_high: storage preset, saves, the analysis and the waveform files
.include generated/preset_zero.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.include generated/storage_save.spice

* Write wordlines and bitlines for the release check
.save v(xrf.wwl0) v(xrf.wwl1) v(xrf.wwl2) v(xrf.wwl3) v(xrf.wwl4) v(xrf.wwl5) v(xrf.wwl6) v(xrf.wwl7)
.save v(xrf.wwl8) v(xrf.wwl9) v(xrf.wwl10) v(xrf.wwl11) v(xrf.wwl12) v(xrf.wwl13) v(xrf.wwl14) v(xrf.wwl15)
.save v(xrf.wbl0) v(xrf.wbl1) v(xrf.wbl2) v(xrf.wbl3) v(xrf.wbl4) v(xrf.wbl5) v(xrf.wbl6) v(xrf.wbl7)
.save v(xrf.wbl8) v(xrf.wbl9) v(xrf.wbl10) v(xrf.wbl11) v(xrf.wbl12) v(xrf.wbl13) v(xrf.wbl14) v(xrf.wbl15)
.save v(xrf.wblb0) v(xrf.wblb1) v(xrf.wblb2) v(xrf.wblb3) v(xrf.wblb4) v(xrf.wblb5) v(xrf.wblb6) v(xrf.wblb7)
.save v(xrf.wblb8) v(xrf.wblb9) v(xrf.wblb10) v(xrf.wblb11) v(xrf.wblb12) v(xrf.wblb13) v(xrf.wblb14) v(xrf.wblb15)

.control
* A 20 ps largest step moved sense enable by 2 ps against 10 ps. The
* analysis runs here and not on a .tran line, which batch mode runs twice.
tran 0.1n 106n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rw_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata rw_release.txt v(xrf.wwl0) v(xrf.wwl1) v(xrf.wwl2) v(xrf.wwl3) v(xrf.wwl4) v(xrf.wwl5) v(xrf.wwl6) v(xrf.wwl7) v(xrf.wwl8) v(xrf.wwl9) v(xrf.wwl10) v(xrf.wwl11) v(xrf.wwl12) v(xrf.wwl13) v(xrf.wwl14) v(xrf.wwl15) v(xrf.wbl0) v(xrf.wbl1) v(xrf.wbl2) v(xrf.wbl3) v(xrf.wbl4) v(xrf.wbl5) v(xrf.wbl6) v(xrf.wbl7) v(xrf.wbl8) v(xrf.wbl9) v(xrf.wbl10) v(xrf.wbl11) v(xrf.wbl12) v(xrf.wbl13) v(xrf.wbl14) v(xrf.wbl15) v(xrf.wblb0) v(xrf.wblb1) v(xrf.wblb2) v(xrf.wblb3) v(xrf.wblb4) v(xrf.wblb5) v(xrf.wblb6) v(xrf.wblb7) v(xrf.wblb8) v(xrf.wblb9) v(xrf.wblb10) v(xrf.wblb11) v(xrf.wblb12) v(xrf.wblb13) v(xrf.wblb14) v(xrf.wblb15)
.endc
.include generated/storage_dump.spice
