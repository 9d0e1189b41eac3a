release_cases: wrdata inputs for the release tests
* The writes of release_cycles.json: row 2 takes 0x5555 at the edge at 5 ns
* and row 7 takes 0xAAAA at the edge at 25 ns, with no write in between.
* Each written wordline falls linearly from 1.8 V to 0 over 0.2 ns from 7.0 ns
* (27.0 ns), so it passes 0.18 V, 10 % of VDD, at 7.18 ns (27.18 ns).
* The driven bitline of each column, WBLB for a 1 and WBL for a 0, falls from
* 5.8 ns to 5.9 ns (25.8 ns to 25.9 ns) and goes up to 0.3 V and back at
* 6.0 ns (26.0 ns), as the flipping cell lifts it at ff. It rises linearly
* over 0.2 ns at the release and passes 0.18 V 20 ps after its ramp starts,
* 270 ps after the wordline, except in column col0 of the first write and
* column col2 of the second, which pass it gap0 and gap2 nanoseconds after
* the wordline.
*
* File                    col0  gap0   col2  gap2   release_ps
* release_known           4     0.12   9     0.22   120, a WBLB
* release_first           3     0.06   12    0.14   60, first write, a WBL
* release_second          3     0.14   12    0.06   60, second write, a WBL
* release_negative        8     -0.08  9     0.22   -80, a WBLB
* release_held            6     8.5    9     0.22   none, column 6 is still low a period after the edge
*
* release_nocolumn.txt is release_known without v(wblb9). Run in tests/cases
* with ngspice -b release_cases.sp to rewrite the files. release_garbled.txt
* is not written here. It holds the first six lines of release_known.txt, the
* last one cut off after 300 characters.

.param col0=4 gap0=0.12 col2=9 gap2=0.22

* One column. b0 and b2 are its data bits in the two writes.
.subckt column wbl wblb c=0 b0=0 b2=0
.param r0={7.16 + ((c == col0) ? gap0 : 0.27)}
.param r2={27.16 + ((c == col2) ? gap2 : 0.27)}
Vwbl wbl 0 pwl(0 1.8 5.8n 1.8 5.9n {1.8*b0} 6.0n {1.8*b0 + 0.3*(1-b0)} 6.1n {1.8*b0}
+ {r0*1e-9} {1.8*b0} {(r0+0.2)*1e-9} 1.8
+ 25.8n 1.8 25.9n {1.8*b2} 26.0n {1.8*b2 + 0.3*(1-b2)} 26.1n {1.8*b2}
+ {r2*1e-9} {1.8*b2} {(r2+0.2)*1e-9} 1.8)
Vwblb wblb 0 pwl(0 1.8 5.8n 1.8 5.9n {1.8*(1-b0)} 6.0n {1.8*(1-b0) + 0.3*b0} 6.1n {1.8*(1-b0)}
+ {r0*1e-9} {1.8*(1-b0)} {(r0+0.2)*1e-9} 1.8
+ 25.8n 1.8 25.9n {1.8*(1-b2)} 26.0n {1.8*(1-b2) + 0.3*b2} 26.1n {1.8*(1-b2)}
+ {r2*1e-9} {1.8*(1-b2)} {(r2+0.2)*1e-9} 1.8)
.ends

* Write wordlines
Vwwl0 wwl0 0 0
Vwwl1 wwl1 0 0
Vwwl2 wwl2 0 pwl(0 0 5.9n 0 6.0n 1.8 7.0n 1.8 7.2n 0)
Vwwl3 wwl3 0 0
Vwwl4 wwl4 0 0
Vwwl5 wwl5 0 0
Vwwl6 wwl6 0 0
Vwwl7 wwl7 0 pwl(0 0 25.9n 0 26.0n 1.8 27.0n 1.8 27.2n 0)
Vwwl8 wwl8 0 0
Vwwl9 wwl9 0 0
Vwwl10 wwl10 0 0
Vwwl11 wwl11 0 0
Vwwl12 wwl12 0 0
Vwwl13 wwl13 0 0
Vwwl14 wwl14 0 0
Vwwl15 wwl15 0 0

* Columns
X0 wbl0 wblb0 column c=0 b0=1 b2=0
X1 wbl1 wblb1 column c=1 b0=0 b2=1
X2 wbl2 wblb2 column c=2 b0=1 b2=0
X3 wbl3 wblb3 column c=3 b0=0 b2=1
X4 wbl4 wblb4 column c=4 b0=1 b2=0
X5 wbl5 wblb5 column c=5 b0=0 b2=1
X6 wbl6 wblb6 column c=6 b0=1 b2=0
X7 wbl7 wblb7 column c=7 b0=0 b2=1
X8 wbl8 wblb8 column c=8 b0=1 b2=0
X9 wbl9 wblb9 column c=9 b0=0 b2=1
X10 wbl10 wblb10 column c=10 b0=1 b2=0
X11 wbl11 wblb11 column c=11 b0=0 b2=1
X12 wbl12 wblb12 column c=12 b0=1 b2=0
X13 wbl13 wblb13 column c=13 b0=0 b2=1
X14 wbl14 wblb14 column c=14 b0=1 b2=0
X15 wbl15 wblb15 column c=15 b0=0 b2=1

.control
set wr_singlescale
set wr_vecnames
tran 5n 35n 0 5n
wrdata release_known.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
wrdata release_nocolumn.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
alterparam col0=3
alterparam gap0=0.06
alterparam col2=12
alterparam gap2=0.14
reset
tran 5n 35n 0 5n
wrdata release_first.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
alterparam col0=3
alterparam gap0=0.14
alterparam col2=12
alterparam gap2=0.06
reset
tran 5n 35n 0 5n
wrdata release_second.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
alterparam col0=8
alterparam gap0=-0.08
alterparam col2=9
alterparam gap2=0.22
reset
tran 5n 35n 0 5n
wrdata release_negative.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
alterparam col0=6
alterparam gap0=8.5
alterparam col2=9
alterparam gap2=0.22
reset
tran 5n 35n 0 5n
wrdata release_held.txt v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9) v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
.endc
.end
