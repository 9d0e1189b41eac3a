leakage: array standby current per bit, with what enters the cells through the bitlines
.include generated/preset_leakage.spice

* Separate supplies: array, sense columns with their precharge, write drivers, decoders
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vddw vddw 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref_src 0 {vdd-0.3}
Rref vref_src vref 1k

* Standby: clock low, so wordlines low, precharge on, write bitlines parked high
XWDEC 0 0 0 0 0 0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddd 0 rf_decoder
XRDEC 0 0 0 0 0 0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddd 0 rf_decoder
XARRAY wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ awbl0 awbl1 awbl2 awbl3 awbl4 awbl5 awbl6 awbl7 awbl8 awbl9 awbl10 awbl11 awbl12 awbl13 awbl14 awbl15
+ awblb0 awblb1 awblb2 awblb3 awblb4 awblb5 awblb6 awblb7 awblb8 awblb9 awblb10 awblb11 awblb12 awblb13 awblb14 awblb15
+ arbl0 arbl1 arbl2 arbl3 arbl4 arbl5 arbl6 arbl7 arbl8 arbl9 arbl10 arbl11 arbl12 arbl13 arbl14 arbl15 vdda 0 rf_array

* Ammeters where the bitlines enter the array. The pass gates leak from the
* write bitlines and the read stacks from the read bitlines, so this current
* is the cells' own even though the periphery supplies it.
Vmwbl0 wbl0 awbl0 0
Vmwblb0 wblb0 awblb0 0
Vmrbl0 rbl0 arbl0 0
Vmwbl1 wbl1 awbl1 0
Vmwblb1 wblb1 awblb1 0
Vmrbl1 rbl1 arbl1 0
Vmwbl2 wbl2 awbl2 0
Vmwblb2 wblb2 awblb2 0
Vmrbl2 rbl2 arbl2 0
Vmwbl3 wbl3 awbl3 0
Vmwblb3 wblb3 awblb3 0
Vmrbl3 rbl3 arbl3 0
Vmwbl4 wbl4 awbl4 0
Vmwblb4 wblb4 awblb4 0
Vmrbl4 rbl4 arbl4 0
Vmwbl5 wbl5 awbl5 0
Vmwblb5 wblb5 awblb5 0
Vmrbl5 rbl5 arbl5 0
Vmwbl6 wbl6 awbl6 0
Vmwblb6 wblb6 awblb6 0
Vmrbl6 rbl6 arbl6 0
Vmwbl7 wbl7 awbl7 0
Vmwblb7 wblb7 awblb7 0
Vmrbl7 rbl7 arbl7 0
Vmwbl8 wbl8 awbl8 0
Vmwblb8 wblb8 awblb8 0
Vmrbl8 rbl8 arbl8 0
Vmwbl9 wbl9 awbl9 0
Vmwblb9 wblb9 awblb9 0
Vmrbl9 rbl9 arbl9 0
Vmwbl10 wbl10 awbl10 0
Vmwblb10 wblb10 awblb10 0
Vmrbl10 rbl10 arbl10 0
Vmwbl11 wbl11 awbl11 0
Vmwblb11 wblb11 awblb11 0
Vmrbl11 rbl11 arbl11 0
Vmwbl12 wbl12 awbl12 0
Vmwblb12 wblb12 awblb12 0
Vmrbl12 rbl12 arbl12 0
Vmwbl13 wbl13 awbl13 0
Vmwblb13 wblb13 awblb13 0
Vmrbl13 rbl13 arbl13 0
Vmwbl14 wbl14 awbl14 0
Vmwblb14 wblb14 awblb14 0
Vmrbl14 rbl14 arbl14 0
Vmwbl15 wbl15 awbl15 0
Vmwblb15 wblb15 awblb15 0
Vmrbl15 rbl15 arbl15 0

XWDRV0 0 vddw wbl0 wblb0 vddw 0 rf_wdrv
XWDRV1 0 vddw wbl1 wblb1 vddw 0 rf_wdrv
XWDRV2 0 vddw wbl2 wblb2 vddw 0 rf_wdrv
XWDRV3 0 vddw wbl3 wblb3 vddw 0 rf_wdrv
XWDRV4 0 vddw wbl4 wblb4 vddw 0 rf_wdrv
XWDRV5 0 vddw wbl5 wblb5 vddw 0 rf_wdrv
XWDRV6 0 vddw wbl6 wblb6 vddw 0 rf_wdrv
XWDRV7 0 vddw wbl7 wblb7 vddw 0 rf_wdrv
XWDRV8 0 vddw wbl8 wblb8 vddw 0 rf_wdrv
XWDRV9 0 vddw wbl9 wblb9 vddw 0 rf_wdrv
XWDRV10 0 vddw wbl10 wblb10 vddw 0 rf_wdrv
XWDRV11 0 vddw wbl11 wblb11 vddw 0 rf_wdrv
XWDRV12 0 vddw wbl12 wblb12 vddw 0 rf_wdrv
XWDRV13 0 vddw wbl13 wblb13 vddw 0 rf_wdrv
XWDRV14 0 vddw wbl14 wblb14 vddw 0 rf_wdrv
XWDRV15 0 vddw wbl15 wblb15 vddw 0 rf_wdrv
XSENSE0 rbl0 vref 0 0 vddp 0 wbl0 wblb0 q0 vddp 0 rf_sense
XSENSE1 rbl1 vref 0 0 vddp 0 wbl1 wblb1 q1 vddp 0 rf_sense
XSENSE2 rbl2 vref 0 0 vddp 0 wbl2 wblb2 q2 vddp 0 rf_sense
XSENSE3 rbl3 vref 0 0 vddp 0 wbl3 wblb3 q3 vddp 0 rf_sense
XSENSE4 rbl4 vref 0 0 vddp 0 wbl4 wblb4 q4 vddp 0 rf_sense
XSENSE5 rbl5 vref 0 0 vddp 0 wbl5 wblb5 q5 vddp 0 rf_sense
XSENSE6 rbl6 vref 0 0 vddp 0 wbl6 wblb6 q6 vddp 0 rf_sense
XSENSE7 rbl7 vref 0 0 vddp 0 wbl7 wblb7 q7 vddp 0 rf_sense
XSENSE8 rbl8 vref 0 0 vddp 0 wbl8 wblb8 q8 vddp 0 rf_sense
XSENSE9 rbl9 vref 0 0 vddp 0 wbl9 wblb9 q9 vddp 0 rf_sense
XSENSE10 rbl10 vref 0 0 vddp 0 wbl10 wblb10 q10 vddp 0 rf_sense
XSENSE11 rbl11 vref 0 0 vddp 0 wbl11 wblb11 q11 vddp 0 rf_sense
XSENSE12 rbl12 vref 0 0 vddp 0 wbl12 wblb12 q12 vddp 0 rf_sense
XSENSE13 rbl13 vref 0 0 vddp 0 wbl13 wblb13 q13 vddp 0 rf_sense
XSENSE14 rbl14 vref 0 0 vddp 0 wbl14 wblb14 q14 vddp 0 rf_sense
XSENSE15 rbl15 vref 0 0 vddp 0 wbl15 wblb15 q15 vddp 0 rf_sense

.save v(vdda) i(vdda) i(vddp) i(vddw)
.save i(vmwbl0) i(vmwblb0) i(vmrbl0) i(vmwbl1) i(vmwblb1) i(vmrbl1) i(vmwbl2) i(vmwblb2) i(vmrbl2) i(vmwbl3) i(vmwblb3) i(vmrbl3) i(vmwbl4) i(vmwblb4) i(vmrbl4) i(vmwbl5) i(vmwblb5) i(vmrbl5) i(vmwbl6) i(vmwblb6) i(vmrbl6) i(vmwbl7) i(vmwblb7) i(vmrbl7) i(vmwbl8) i(vmwblb8) i(vmrbl8) i(vmwbl9) i(vmwblb9) i(vmrbl9) i(vmwbl10) i(vmwblb10) i(vmrbl10) i(vmwbl11) i(vmwblb11) i(vmrbl11) i(vmwbl12) i(vmwblb12) i(vmrbl12) i(vmwbl13) i(vmwblb13) i(vmrbl13) i(vmwbl14) i(vmwblb14) i(vmrbl14) i(vmwbl15) i(vmwblb15) i(vmrbl15)
* Idle current once the preset has settled. The measures live in the control
* block, because ngspice prints a .meas again after the run and a parameter
* expression fails there.
.control
tran 0.5n 40n
meas tran iarray avg i(vdda) from=20n to=40n
meas tran isense avg i(vddp) from=20n to=40n
meas tran idriver avg i(vddw) from=20n to=40n
let ibitlines = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran iwbl avg i(vmwbl$col) from=20n to=40n
  meas tran iwblb avg i(vmwblb$col) from=20n to=40n
  meas tran irbl avg i(vmrbl$col) from=20n to=40n
  let ibitlines = ibitlines + iwbl + iwblb + irbl
end
let array_only_na = -1e9*iarray/256
let bitline_na = 1e9*ibitlines/256
let per_bit_na = array_only_na + bitline_na
let periphery_na = -1e9*(isense + idriver)/256 - bitline_na
echo "array_only_na = $&array_only_na"
echo "bitline_na = $&bitline_na"
echo "per_bit_na = $&per_bit_na"
echo "periphery_na = $&periphery_na"
.endc
.include generated/leakage_drift.spice
.control
let last = length(drift) - 1
let drift_mv = 1000*drift[last]
echo "drift_mv = $&drift_mv"
.endc
