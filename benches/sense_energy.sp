sense_energy: energy of one sense column over four reads
* One rf_sense on its own supply, with four cells on its bitline and 9 fF of
* wire, read four times at 100 MHz: a stored 0 in the first and third cycle,
* a stored 1 in the second and fourth. The bitline is not cut at SAE here,
* so a stored 0 runs to VSS and the precharge's share is the largest it can be.

VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VSS vss 0 0
VREFSRC vref_src 0 {vdd-0.3}
RREF vref_src vref 1k
CREF vref 0 2p

* bitline
XCELL0 vss rwl vdd vdd rbl c0q c0qb vdd vss rf_bitcell
XCELL1 vss vss vdd vdd rbl c1q c1qb vdd vss rf_bitcell
XCELL2 vss vss vdd vdd rbl c2q c2qb vdd vss rf_bitcell
XCELL3 vss vss vdd vdd rbl c3q c3qb vdd vss rf_bitcell
CRBLWIRE rbl vss 9f

* clocks through kit buffers: PRE_N high from 1 to 6 ns, SAE from 2.5 to 6.6 ns
VPRE pre_in 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0 31n 0 31.05n {vdd} 36n {vdd} 36.05n 0)
XBPRE pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2
VSAE sae_in 0 PWL(0 0 2.5n 0 2.55n {vdd} 6.6n {vdd} 6.65n 0 12.5n 0 12.55n {vdd} 16.6n {vdd} 16.65n 0
+ 22.5n 0 22.55n {vdd} 26.6n {vdd} 26.65n 0 32.5n 0 32.55n {vdd} 36.6n {vdd} 36.65n 0)
XBSAE sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
VRWL rwl_in 0 PWL(0 0 1.3n 0 1.35n {vdd} 2.55n {vdd} 2.6n 0 21.3n 0 21.35n {vdd} 22.55n {vdd} 22.6n 0)
XBRWL rwl_in vss vss vdd vdd rwl sky130_fd_sc_hd__buf_2

* device under test and its Q load
XDUT rbl vref sae pre_n vdds vss vdds vdds q vdds vss rf_sense
XFF vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CQ q vss 10f

.ic v(c0q)=0 v(c0qb)={vdd} v(c1q)={vdd} v(c1qb)=0 v(c2q)={vdd} v(c2qb)=0 v(c3q)={vdd} v(c3qb)=0 v(rbl)={vdd}
.ic v(xdut.hold)={vdd} v(xdut.hold_b)=0

.control
tran 10p 40n
let energy = -integ(i(VDDS))*v(vdd)[0]
meas tran start find energy at=0.9n
meas tran stop find energy at=40n
let energy_pj = 1e12*(stop - start)/4
echo "energy_pj = $&energy_pj"

* Each read must give its stored value
let half = v(vdd)[0]/2
meas tran q1 find v(q) at=9.9n
meas tran q2 find v(q) at=19.9n
meas tran q3 find v(q) at=29.9n
meas tran q4 find v(q) at=39.9n
let errors = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half)
echo "read_errors = $&errors"
.endc
.end
