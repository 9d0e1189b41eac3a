Design failures
===============

Each failure met while the first cut of the register file was built, with
its cause and its fix. Figures name the run that gave them and come from the
schematic unless said otherwise.

Cell off current before sizing
------------------------------

Leakage is the tightest row of the specification, so the off current of each
candidate cell device was measured before the cell was sized, with the
stand-alone deck ``benches/offcurrent.sp`` at ff, 1.98 V and 85 C (run with
``ngspice -b``, not a sign-off bench).

================================  ======  ======  ===============
Device                            W (um)  L (um)  Off current (pA)
================================  ======  ======  ===============
nfet_01v8                         0.42    0.15    15.4
nfet_01v8                         0.42    0.35    12.9
nfet_01v8                         0.42    1.0     6.0
pfet_01v8                         0.42    0.15    3680
pfet_01v8                         0.42    0.35    7.1
pfet_01v8_hvt                     0.42    0.15    24.1
pfet_01v8_hvt                     0.42    0.35    5.4
read stack, RD on, RA off         0.42    0.15    15.4
================================  ======  ======  ===============

The standard-threshold pull-up at minimum length leaks about 3.7 nA on its
own, which would break the 2 nA limit alone. The cell therefore uses
pfet_01v8_hvt pull-ups, and minimum-size NMOS devices elsewhere. With one
device of each kind off, the cell leaks about 52 pA, far below the limit, so
the periphery's share (precharge and write drivers) sets the figure of the
leakage bench.

Pull-up too strong at fs
------------------------

The first cell had HVT pull-ups of minimum length (0.42/0.15). The write
bench at fs, 1.62 V, 85 C with 4 mismatch samples gave a write margin of
242 mV (mean minus 3 sigma) against the 250 mV limit, because the fast PMOS
fights the slow pass gate. The pull-ups were lengthened to 0.35 um, which
also cuts their off current from 24 pA to 5 pA. The same bench then gave
387.6 mV at fs.

Control latches never passed their input
----------------------------------------

The first whole-circuit run of rw_short at tt wrote nothing (56 read errors,
208 storage errors, Q stuck at 0). A debug deck of rf_ctrl alone showed the
first clock stage held at 0.11 V with CLK low. The transmission gates of the
input latches had their terminals in the order drain, source, gate, so that
each latch's storage node drove the gates and the clock phases were shorted
through 28 latches. The gates were rewritten in the order drain, gate,
source, and every device line of the other blocks was checked for the same
slip.

Write pulse too long
--------------------

The self-timed write pulse came from seven inverters of 1.0 um length and
measured 3.4 ns at tt in the rf_ctrl debug deck. The pulse must end at least
1 ns before the falling edge at the slow corner, and 3.4 ns at tt leaves no
room at ss. The delay inverters were shortened to 0.6 um, which gives a
pulse of 1.45 ns at tt.

Benches ran their transient twice
---------------------------------

The first whole-circuit runs took twice their time, and the sense bench lost
its figures. ngspice in batch mode runs a ``.tran`` line again after the
control block, and a ``.meas`` with a parameter expression fails when it is
evaluated again after ``alterparam``. The analyses now run inside the control
blocks with no ``.tran`` line, and the sense bench computes its distances
with control-language ``meas`` and ``let``.
