rbl_cap: read-bitline capacitance of the array alone, without the sense column
.include generated/preset_array_zero.spice

* Standby bias: wordlines low, write bitlines parked high, read bitlines precharged
Vdd vdd 0 {vdd}
Vwwl wwl 0 0
Vrwl rwl 0 0
Vwbl wbl 0 {vdd}

XARRAY wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd 0 rf_array

* One source a read bitline; the column under test gets the AC drive and its
* neighbours stay at AC ground, so that their coupling counts in full.
Vrbl0 rbl0 0 dc {vdd} ac 0
Vrbl1 rbl1 0 dc {vdd} ac 0
Vrbl2 rbl2 0 dc {vdd} ac 0
Vrbl3 rbl3 0 dc {vdd} ac 0
Vrbl4 rbl4 0 dc {vdd} ac 0
Vrbl5 rbl5 0 dc {vdd} ac 0
Vrbl6 rbl6 0 dc {vdd} ac 0
Vrbl7 rbl7 0 dc {vdd} ac 0
Vrbl8 rbl8 0 dc {vdd} ac 0
Vrbl9 rbl9 0 dc {vdd} ac 0
Vrbl10 rbl10 0 dc {vdd} ac 0
Vrbl11 rbl11 0 dc {vdd} ac 0
Vrbl12 rbl12 0 dc {vdd} ac 0
Vrbl13 rbl13 0 dc {vdd} ac 0
Vrbl14 rbl14 0 dc {vdd} ac 0
Vrbl15 rbl15 0 dc {vdd} ac 0

.control
* The largest capacitance of the 16 columns, from the charging current at
* 10 MHz. The running largest is a variable, since each ac makes a new plot.
set largest = 0
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vrbl$col acmag = 1
  ac lin 1 10meg 10meg
  let cap_ff = 1e15 * abs(imag(i(vrbl$col))) / (2 * pi * 10e6)
  echo "column $col: $&cap_ff fF"
  if cap_ff gt $largest
    set largest = "$&cap_ff"
  end
  alter vrbl$col acmag = 0
end
* No column measured means no figure, so that the row fails
if $largest gt 0
  echo "rbl_cap_ff = $largest"
else
  echo "no read-bitline capacitance was measured"
end
.endc
.end
