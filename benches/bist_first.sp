bist_first: March C- with 0x0000 and 0xFFFF, the first half of the BIST run
.include bist_common.spice
.model bist_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist/bist_first.vvp"] delay=0.5n

* Reset and the TM synchroniser take 55 ns, and the 160 operations of the
* first data background end with the last read's check at 1665 ns.
.control
tran 0.1n 1.68u 0 50p
let half = v(vdd)[0]/2
meas tran done_end find v(done) at=1.679u
meas tran fail_end find v(fail) at=1.679u
meas tran a3 find v(addr3) at=1.679u
meas tran a2 find v(addr2) at=1.679u
meas tran a1 find v(addr1) at=1.679u
meas tran a0 find v(addr0) at=1.679u
let bist_done = done_end gt half
let bist_fail = fail_end gt half
let bist_addr = 8*(a3 gt half) + 4*(a2 gt half) + 2*(a1 gt half) + (a0 gt half)
echo "bist_done = $&bist_done"
echo "bist_fail = $&bist_fail"
echo "bist_addr = $&bist_addr"
.endc
