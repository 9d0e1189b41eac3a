rw_short: whole register file, checkerboard and inverse over 8 cycles
.include harness.spice
.include rw_short.stim.spice
.include preset_zero.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.include storage_save.spice

* 10 ps largest step for the edges, 0.1 ns grid for the storage dump
.tran 0.1n 86n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata rw_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.include storage_dump.spice
