Hold butterfly of one rf_bitcell
.csparam vsweep={vdd}

* supplies and parked lines
vvdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* cell under test
xcell wwl rwl wbl wblb rbl q qb vdd 0 rf_bitcell

* forcing sources, each through a resistor that the sweeps switch between 1 mOhm and 1 TOhm
vfq fq 0 0
rfq fq q 1e12
vfqb fqb 0 0
rfqb fqb qb 1e12

.control
set wr_singlescale
set wr_vecnames

* Q forced, QB free
alter rfq 1e-3
alter rfqb 1e12
dc vfq 0 $&vsweep 2m
wrdata vtc_q.txt v(q) v(qb)

* QB forced, Q free
alter rfq 1e12
alter rfqb 1e-3
dc vfqb 0 $&vsweep 2m
wrdata vtc_qb.txt v(q) v(qb)
.endc

.end
