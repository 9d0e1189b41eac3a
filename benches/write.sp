Write margin of rf_bitcell with rf_wdrv, wordline sweep, both directions
.csparam vsupply={vdd}

vvdd vdd 0 {vdd}

* driver inputs through kit buffers, 100 ps edges
vwen wen_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vd1 d1_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vd0 d0_src 0 0
xbwen1 wen_src 0 0 vdd vdd wen1 sky130_fd_sc_hd__buf_2
xbwen0 wen_src 0 0 vdd vdd wen0 sky130_fd_sc_hd__buf_2
xbd1 d1_src 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd0 d0_src 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2

* write wordline, slow ramp of VDD in 100 ns
* The ramp runs on at the same slope to twice the supply, so that a cell which
* does not flip at VDD still gives its margin, negative, instead of no crossing.
vwwl wwl 0 pwl(0 0 2n 0 202n {2*vdd})

* write of 1 into a cell storing 0
xdrv1 wen1 d1 wbl1 wblb1 vdd 0 rf_wdrv
xcell1 wwl 0 wbl1 wblb1 rbl1 q1 qb1 vdd 0 rf_bitcell
vrbl1 rbl1 0 {vdd}
* estimated write-bitline wire load
cwbl1 wbl1 0 5f
* estimated write-bitline wire load
cwblb1 wblb1 0 5f

* write of 0 into a cell storing 1
xdrv0 wen0 d0 wbl0 wblb0 vdd 0 rf_wdrv
xcell0 wwl 0 wbl0 wblb0 rbl0 q0 qb0 vdd 0 rf_bitcell
vrbl0 rbl0 0 {vdd}
* estimated write-bitline wire load
cwbl0 wbl0 0 5f
* estimated write-bitline wire load
cwblb0 wblb0 0 5f

.ic v(q1)=0 v(qb1)={vdd} v(q0)={vdd} v(qb0)=0

.save v(wwl) v(q1) v(qb1) v(q0) v(qb0)
.control
tran 100p 204n
wrdata write_sweep.txt v(wwl) v(q1) v(qb1) v(q0) v(qb0)
meas tran wwl_flip1 find v(wwl) when v(q1)=v(qb1) cross=1
meas tran wwl_flip0 find v(wwl) when v(q0)=v(qb0) cross=1
let margin1 = 1000*(vsupply - wwl_flip1)
let margin0 = 1000*(vsupply - wwl_flip0)
echo "margin_write1_mv = $&margin1"
echo "margin_write0_mv = $&margin0"

* A mismatch statistic takes one value a sample, so margin_mv is the worse direction.
let margin = min(margin1, margin0)
echo "margin_mv = $&margin"
.endc

.end
