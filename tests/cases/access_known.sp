access_known: wrdata case for the access tests
* CLK rises through 0.9 V at 5.0 ns and falls at 10.0 ns. q0 rises through
* 0.9 V at 6.0 ns, q1 falls through it at 7.3 ns, so the access is 2.3 ns.
* Run in tests/cases with ngspice -b access_known.sp to rewrite access_known.txt.
Vclk clk 0 pwl(0 0 4.95n 0 5.05n 1.8 9.95n 1.8 10.05n 0)
Vq0 q0 0 pwl(0 0 5.95n 0 6.05n 1.8)
Vq1 q1 0 pwl(0 1.8 7.25n 1.8 7.35n 0)
Rclk clk 0 1k
Rq0 q0 0 1k
Rq1 q1 0 1k
.tran 0.5n 12n
.control
set wr_singlescale
set wr_vecnames
run
wrdata access_known.txt v(clk) v(q0) v(q1)
.endc
.end
