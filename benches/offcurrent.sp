Off current of candidate bitcell devices, ff, 1.98 V, 85 C
* Stand-alone deck, run by hand with ngspice -b. Not a signoff bench.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.98

vdd vdd 0 {vdd}

* NMOS off: drain at VDD through its own ammeter, gate, source and body at 0
.subckt noff d w=0.42 l=0.15
xn d 0 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l} as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
.ends

* PMOS HVT off: source, gate and body at VDD, drain at 0
.subckt phoff d vdd w=0.42 l=0.15
xp d vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w={w} l={l} as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
.ends

* PMOS standard off, for comparison
.subckt psoff d vdd w=0.42 l=0.15
xp d vdd vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} as={w*0.29} ad={w*0.29} ps={2*w+0.58} pd={2*w+0.58}
.ends

* read stack with RD on (gate at VDD) and RA off, the worse data state
.subckt rsoff d vdd w=0.42 la=0.15 ld=0.15
xra d 0 m 0 sky130_fd_pr__nfet_01v8 w={w} l={la} as={w*0.21} ad={w*0.29} ps={2*w+0.42} pd={2*w+0.58}
xrd m vdd 0 0 sky130_fd_pr__nfet_01v8 w={w} l={ld} as={w*0.29} ad={w*0.21} ps={2*w+0.58} pd={2*w+0.42}
.ends

* NMOS (PD, PG) widths and lengths
vn1 vdd n1 0
xn1 n1 noff w=0.42 l=0.15
vn2 vdd n2 0
xn2 n2 noff w=0.42 l=0.18
vn3 vdd n3 0
xn3 n3 noff w=0.42 l=0.25
vn4 vdd n4 0
xn4 n4 noff w=0.42 l=0.35
vn5 vdd n5 0
xn5 n5 noff w=0.42 l=0.5
vn6 vdd n6 0
xn6 n6 noff w=0.42 l=0.8
vn7 vdd n7 0
xn7 n7 noff w=0.42 l=1.0
vn8 vdd n8 0
xn8 n8 noff w=0.55 l=0.35
vn9 vdd n9 0
xn9 n9 noff w=0.55 l=0.5
vn10 vdd n10 0
xn10 n10 noff w=0.84 l=0.5

* PMOS HVT pull-up
vp1 p1 0 0
xp1 p1 vdd phoff w=0.42 l=0.15
vp2 p2 0 0
xp2 p2 vdd phoff w=0.42 l=0.25
vp3 p3 0 0
xp3 p3 vdd phoff w=0.42 l=0.35
vp4 p4 0 0
xp4 p4 vdd phoff w=0.42 l=0.5
vp5 p5 0 0
xp5 p5 vdd phoff w=0.42 l=1.0
vp6 p6 0 0
xp6 p6 vdd psoff w=0.42 l=0.15
vp7 p7 0 0
xp7 p7 vdd psoff w=0.42 l=0.35

* read stack, RA off
vr1 vdd r1 0
xr1 r1 vdd rsoff w=0.42 la=0.15 ld=0.15
vr2 vdd r2 0
xr2 r2 vdd rsoff w=0.42 la=0.25 ld=0.15
vr3 vdd r3 0
xr3 r3 vdd rsoff w=0.42 la=0.35 ld=0.15
vr4 vdd r4 0
xr4 r4 vdd rsoff w=0.42 la=0.5 ld=0.15
vr5 vdd r5 0
xr5 r5 vdd rsoff w=0.84 la=0.5 ld=0.15
vr6 vdd r6 0
xr6 r6 vdd rsoff w=0.64 la=0.35 ld=0.35

.control
op
echo "nfet_01v8 off current, nA"
let off_vn1 = 1e9*i(vn1)
echo "  w=0.42 l=0.15  $&off_vn1"
let off_vn2 = 1e9*i(vn2)
echo "  w=0.42 l=0.18  $&off_vn2"
let off_vn3 = 1e9*i(vn3)
echo "  w=0.42 l=0.25  $&off_vn3"
let off_vn4 = 1e9*i(vn4)
echo "  w=0.42 l=0.35  $&off_vn4"
let off_vn5 = 1e9*i(vn5)
echo "  w=0.42 l=0.5   $&off_vn5"
let off_vn6 = 1e9*i(vn6)
echo "  w=0.42 l=0.8   $&off_vn6"
let off_vn7 = 1e9*i(vn7)
echo "  w=0.42 l=1.0   $&off_vn7"
let off_vn8 = 1e9*i(vn8)
echo "  w=0.55 l=0.35  $&off_vn8"
let off_vn9 = 1e9*i(vn9)
echo "  w=0.55 l=0.5   $&off_vn9"
let off_vn10 = 1e9*i(vn10)
echo "  w=0.84 l=0.5   $&off_vn10"
echo "pfet_01v8_hvt off current, nA"
let off_vp1 = 1e9*i(vp1)
echo "  w=0.42 l=0.15  $&off_vp1"
let off_vp2 = 1e9*i(vp2)
echo "  w=0.42 l=0.25  $&off_vp2"
let off_vp3 = 1e9*i(vp3)
echo "  w=0.42 l=0.35  $&off_vp3"
let off_vp4 = 1e9*i(vp4)
echo "  w=0.42 l=0.5   $&off_vp4"
let off_vp5 = 1e9*i(vp5)
echo "  w=0.42 l=1.0   $&off_vp5"
echo "pfet_01v8 off current, nA"
let off_vp6 = 1e9*i(vp6)
echo "  w=0.42 l=0.15  $&off_vp6"
let off_vp7 = 1e9*i(vp7)
echo "  w=0.42 l=0.35  $&off_vp7"
echo "read stack, RD on and RA off, nA"
let off_vr1 = 1e9*i(vr1)
echo "  w=0.42 RA l=0.15 RD l=0.15  $&off_vr1"
let off_vr2 = 1e9*i(vr2)
echo "  w=0.42 RA l=0.25 RD l=0.15  $&off_vr2"
let off_vr3 = 1e9*i(vr3)
echo "  w=0.42 RA l=0.35 RD l=0.15  $&off_vr3"
let off_vr4 = 1e9*i(vr4)
echo "  w=0.42 RA l=0.5  RD l=0.15  $&off_vr4"
let off_vr5 = 1e9*i(vr5)
echo "  w=0.84 RA l=0.5  RD l=0.15  $&off_vr5"
let off_vr6 = 1e9*i(vr6)
echo "  w=0.64 RA l=0.35 RD l=0.35  $&off_vr6"
.endc
.end
