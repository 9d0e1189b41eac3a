rw_full: whole register file, checkerboard and inverse over all 16 rows, 33 cycles
.include harness.spice
.include generated/rw_full.stim.spice
.include generated/preset_zero.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(vdd) i(vdd)
.include generated/storage_save.spice

.control
* A 50 ps largest step moved sense enable by 12 ps against 10 ps, which
* function and power can afford. The analysis runs here and not on a .tran
* line, which batch mode runs twice.
tran 0.1n 336n 0 50p

* Supply power of the register file alone over 31 cycles with a write and a
* read in each, from the second rising edge to the last falling edge. It is
* computed here, because the storage dump below makes a new plot in which a
* netlist .meas can no longer find the supply current.
meas tran iavg avg i(vdd) from=15n to=325n
let power_mw = -1000*iavg*v(vdd)[0]
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata rw_q.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.include generated/storage_dump.spice
