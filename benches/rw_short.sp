rw_short: whole register file, checkerboard and inverse over 8 cycles
.include harness.spice
.include generated/rw_short.stim.spice
.include generated/preset_zero.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.include generated/storage_save.spice

.control
* A 20 ps largest step moved sense enable by 2 ps against 10 ps. The
* analysis runs here and not on a .tran line, which batch mode runs twice.
tran 0.1n 86n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rw_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.include generated/storage_dump.spice
