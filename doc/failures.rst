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

Power lost from rw_full
-----------------------

The first rw_full run at tt reported no power figure although the transient
had finished. The average supply current was measured after the control
block had resampled the vectors with ``linearize`` for the storage dump, and
``meas`` then failed on the resampled supply. The power is now computed
before the storage dump, and the post script fails the bench when the figure
is missing.

Replica trim codes out of order
-------------------------------

The replica bench at tt (sign-off sim run ``rep_old``) gave SAE delays of
0.467 ns at code 3 and 0.457 ns at code 4, so a higher code made the read
faster, and the whole range from code 0 to 7 spanned only 87 ps. Each trim
bit had one transmission gate in front of its load units, so bit 2 carried
four units behind one switch while bit 0 and bit 1 had a switch each. The
switches' own junctions did not scale with the load, and the large unit of
bit 2 joined the bitline late through its single switch. Each bit now repeats
a whole step (switch and unit) 2^b times, each unit has sixteen read-stack
drains, and the replica reads through four cells instead of two. The same
bench (run ``rep_new``) then gave steps of 13.9 to 15.6 ps from 0.323 ns at
code 0 to 0.428 ns at code 7. The row replica_steps now requires every step
to be at least 1 ps at every corner.

Sense latch leakage in the periphery
------------------------------------

The leakage bench at ff, 1.98 V, 85 C (run ``leak_ff``) put the array's
share at 0.054 nA a bit, but the sixteen sense latches together drew about
1.86 uA from VDD in standby. This current does not enter the array and no
row covers it, but it is about 7 nA for each stored bit. With the second
sense latch (below) the same bench (run ``leak_fix``) gave 3.25 uA
for the sixteen latches, about 12.7 nA for each stored bit. An operating
point of one latch at ff, 1.98 V, 85 C put 208 nA of its current in four
places, all standard PMOS of minimum length that sit off in standby: the Q
driver (67 nA), the sae_f inverter (67 nA), the output SR latch (37 nA) and
the second-stage tail (37 nA). These are now pfet_01v8_hvt, and the sixteen
latches draw 8.0 nA in all (run ``leak_v12``).

Leakage bench missed fifteen write bitlines
-------------------------------------------

The array instance of the leakage bench took WBLB of columns 1 to 15 from the
driver side of their ammeters, so the current that enters the cells through
those bitlines was counted as the periphery's. In the all-zero state that
path leaks little, and per_bit_na at ff, 1.98 V, 85 C rose from 0.0541 to
0.0563 nA once the ports were corrected (run ``leak_fix``). The same run
also showed that the operating point left every output SR latch at its
metastable point, drawing about 0.1 mA each at ff, because both of its
inputs are idle in standby. The bench now starts the latches resolved, as
the first read leaves them.

Offset search clipped at its window
-----------------------------------

The first offset runs searched a window of plus and minus 100 mV. In the
first whole sign-off run (``regfile``) two samples at ss and three at sf
ended at 99.98 mV, the window's edge, so the sigma of 52.0 mV at sf was
understated. The search now spans plus and minus 250 mV, and a sample that
ends at the edge prints no figure, so that the row fails instead of taking
a clipped value. With the wider window, 8 samples at ss gave 47.9 mV.

Sense latch offset at the slow NMOS corners
-------------------------------------------

The first sense latch missed the 20 mV offset target at every corner but fs,
worst at sf (1.62 V, -40 C). A scratch deck shifted the gate of one device
of each pair by 10 mV at the nominal sf corner and found the threshold
again. One standard-threshold PMOS of the second-stage latch moved the
offset by 46 mV, one input device by 10 mV and one second-stage input by
3 mV. At sf the latch's outputs rose together to about 0.5 V and regenerated
slowly, so the PMOS pair's own mismatch decided. Low-threshold PMOS
(pfet_01v8_lvt, 0.84/0.35) cut that shift to 14 mV, and 40 samples gave
34.6 mV at sf and 19.9 mV at tt (run ``off_v3``). Larger PMOS did not help
further (37.3 mV at sf with 1.68/0.5, run ``off_v4``), which left the input
pair. At 1.5/0.6 (0.9 um2) with the kickback devices scaled to the same gate
area, 40 samples gave 15.3, 17.9, 15.2, 27.6 and 11.3 mV at tt, ss, ff, sf
and fs (run ``off_v6``). A 2.0/0.8 pair with the old kickback devices gave
24.9 mV at sf (run ``off_v5``) but a mean offset of 100 mV, because its gate
charge pulled the floating RBL down by over 200 mV. The mean at sf was still
23.3 mV, because the slow compensation edge (sae_d) comes after the decision
there, and the sf sigma still missed the 20 mV target. A compensation
driven by the inverted first-stage outputs instead of sae_d gave a steadier
mean over corners (31 to 48 mV) but came too late to cancel it, and was not
kept.

The second-stage tail then proved to be the lever. Its PMOS had to become
high-threshold for standby (see Sense latch leakage in the periphery), and
at the same 1.0 um width the sigma at sf rose to 38.7 mV (run ``off_v10``).
At 2.0 um it gave 20.7 mV and at 3.0 um 17.3 mV (runs ``off_v11b`` and
``off_v12``), because a stronger tail makes the latch regenerate while the
first stage still holds its difference. With 3.0 um, 40 samples gave 12.1,
13.0, 12.4, 17.3 and 10.0 mV at tt, ss, ff, sf and fs, with means from
-12.2 mV (fs) to 9.8 mV (sf).

Read-bitline capacitance read as zero
-------------------------------------

The first run of the array's capacitance bench (``rblcap_tt``) printed
0 fF for every column, which the row's 15 fF bound would have passed. The
bench raised each column's AC drive with ``alter @vrbl$col[acmag] = 1``, and
ngspice read ``$col[acmag]`` as an index into the loop variable, so no
source was driven. The bench now uses ``alter vrbl$col acmag = 1``, which
gave 10.1 fF a column at tt, and prints no figure at all when no column
gives a capacitance, so that the row fails instead.

Implant spacing at the tap rows
-------------------------------

The first drawn array passed LVS but failed psdm.1 in KLayout's deck 128
times. The P implant of each P-tap sat 0.22 um beside, and 0.36 um
diagonally from, the P implant that the rows spread over their whole N-well
stripe and 0.27 um into the tap row. The rows' P implant now covers only
the two P strips with the 0.125 um enclosure, and reaches into the tap row
only over the pull-up strip whose source ends there. The same array then
passed both decks.

Write sweep ended at the supply
-------------------------------

The write bench ramped the wordline from 0 to VDD. With the planted wide
pull-up at fs, 5 of 40 samples never flipped and printed nothing, and one
flipped while the wordline sat at VDD after the ramp and printed 0 mV. The
row failed only because figures were missing. The ramp now runs on to twice
the supply at the same slope, so the same samples give -113.3 to -1.5 mV,
and the faulty cell misses the row by its figure (-123.3 mV mean less
3 sigma). The 40 samples of the clean cell gave the same figures to every
printed digit (runs ``write_sweep_fs`` and ``write_sweep_fault_fs``).

Bitlines released before the wordline
-------------------------------------

At ss, 1.62 V, -40 C a write bitline rose through 10% of VDD 225 ps before
the selected wordline fell through 10% (run ``release_base_ss``), and the
stored 0 of the written row rose to 0.15 V. WCLK drove the drivers' enable
directly, one gate from the bitlines, while the wordline sits two gates and
a loaded line away. The enable is now WCLK or a replica write wordline built
and loaded like a real one, and rw_short gives 192 to 417 ps at every corner
and crossing.

Release check took the start bump for the release
-------------------------------------------------

The first version of the release measurement timed the first rise of a
bitline through 10% in the cycle, and printed -1163 ps at ff (run
``release_ff``). At ff the flipping cell lifts the driven bitline briefly
above 10% as the wordline rises, about 1.2 ns before the real release. The
measurement now takes each line's last rise in the cycle and fails when a
line is still low at the end of the period. The same waveforms then gave
171 ps.

Replica wordline lighter than the drawn one
-------------------------------------------

The replica write wordline first carried the schematic array's 11.2 fF wire
estimate, while the drawn array extracts 23.7 fF on each write wordline. The
replica then fell before a real wordline and the margin shrank to 374 ps at
ss and 171 ps at ff. With 23.7 fF it tracks the drawn line and gives 417 ps
and 196 ps.

Wordline started later after the split
--------------------------------------

Halving the WCLK inverter and adding the enable gate on WCLKB made the
wordline rise 40 ps later at ss in a debug deck of rf_ctrl. The NAND that
drives WCLKB was weak for the extra load. At twice its width the wordline
rises 43 ps earlier than before the change, and the bitlines 98 ps earlier.

Replica timed for a swing twice the plan's
------------------------------------------

On the extracted read path at ss (run ``probe``) SAE fired at code 4 when the
column reading 0 had swung 0.81 V, and even code 0 left 0.20 V between it and
VREF, so every code passed and a scan had no boundary to find. Five and then
six discharge cells in the replica brought code 4 to 0.69 and 0.61 V (runs
``probe_n5`` and ``probe_n6``), but with six cells and the read wordline cut
at SAE the model put code 0 at 99.8 mV, a boundary of 0.2 mV (run
``model3``). Seven cells failed the other way: the sense bench's distance at
fs fell to 159.6 mV, so the read margin (the worst distance less 4 sigma of
the offset row, 19.3 mV) would have been 82 mV (run ``rep7_sense_fs``). The
fix kept seven cells and made each trim unit 22 drains instead of 16, so four
steps reach further: code 0 now gives 64.7 mV at ss and code 4 185.6 mV of
distance at fs (runs ``model5`` and ``rep722_sense``).

Model swing 53 % high with a step wordline
------------------------------------------

The first model integrated the bitline from the cell's DC current with RWL at
VDD from the wordline's 50 % point, and predicted 927 mV at ss against
607 mV in the column's transient (run ``model_ss``). The slope near SAE
agreed, 3.4 against 3.2 mV a ps, so the error was the wordline's edge, during
which the read stack conducts only part of its current. The model now takes
the cell current against both RBL and RWL from nine DC sweeps, and a
straight wordline ramp with the transient's 10 % to 90 % rise, and is within
6 to 10 % at every corner (run ``model5``).

Power over the limit once the BIST was added
--------------------------------------------

The routed BIST took 0.151 mW with its inputs toggling once in five cycles,
and 0.255 mW with D toggling every cycle as in the power row's pattern, on
top of 0.971 mW for the register file. The flow had buffered all 76 ports
and built a tree of ten clkbuf_4 for the four free-running sinks. Without
port buffers and with a clock tree on the gated clock alone, the block's own
power in normal use is 0.046 mW. The register file then cut its read
wordlines when SAE fires, 240 to 410 ps after it at code 4, so a bitline
reading 0 stops at 0.07 to 0.33 V at every corner but sf, which brought the power row from 0.971 to
0.948 mW at tt (run ``pulse_full_tt``). With the final replica the register
file takes 0.950 mW (run ``power``), and the IP 0.996 mW with the BIST.
The read wordlines fall later than planned, 240 to 410 ps after SAE, so the
saving is smaller than a wordline cut right at SAE would give.

Co-simulation clocked every register twice
------------------------------------------

The first ``make bist`` ran 17 minutes without a single BIST operation. An
ADC bridge passes each crossing through the unknown state, and 0 to x is a
rising edge in Verilog, so every register advanced twice at each clock edge
and the synchroniser handed the state machine an unknown. The co-simulation
wrapper now reads each bridged input as 1 only when it is a clean 1, and TM
and RST_N change while CLK is low.

BIST_DONE one cycle before the last check
-----------------------------------------

In the co-simulation with Q held at 0, BIST_DONE rose at 3245 ns and the last
read's check came at 3255 ns, so a tester that samples BIST_FAIL with
BIST_DONE would miss a fault seen only by the last read. BIST_DONE now waits
until no check is pending.

Offset sensitivity too slow for CI
----------------------------------

The model's offset search shifted every one of the latch's 33 devices and
took 595 s at sf (run ``probe_off``). Eleven devices act only after the
decision or sit off while it is taken (the output latch, the Q driver and the
precharge), and each moved the threshold by 0.3 mV or less for a one-sigma
shift, so they are left out, and each search uses 7 halvings of a 80 mV
window. The offset now takes about three minutes.

A planted fault that the model followed
---------------------------------------

A precharge driver left at the inverter's default size in rf_ctrl was the
first candidate for the model's planted fault, but the model followed it
(9.7 % at ss, run ``f1``): it delays the replica and the column alike. A
decoder row driver at the default size slows every read wordline to a
731 ps rise at ss, and the swing error goes to 85.6 % (run ``f2``), so that
is the planted fault.

The model bench broke on its own planted fault
----------------------------------------------

Once SAE cut the read wordlines, the planted decoder fault's slow wordline
was cut before it reached 90 % of VDD, and the model bench stopped with a
measure out of interval instead of printing its swing error, so the first
clean-clone CI run of the model failed on that fault. The bench now times
the wordline's edge between 10 % and 90 % of its own peak. On the clean
circuit the peak is close to VDD, and the swing error moved from 5.7 to
10.3 % before to 4.1 to 8.1 % (run ``model6``). With the fault it is 39.4 %
at tt (run ``fault_tt``).

The next clean-clone run failed on the same fault at sf, where SAE fired 61
ps before the slow wordline's midpoint. The fit data refused a negative SAE
delay, and the column's precharge, read at the wordline's midpoint, lay
below its level at SAE. The model now holds the bitline at its precharge
until the wordline's ramp starts and accepts an SAE before the midpoint,
though still not one before the ramp starts, and the bench reads the
precharge at the wordline's 10 % point, before any cell conducts. The clean
swing errors are 4.5 to 8.0 % (run ``model7``), and the fault gives 19.9 %
at tt, 488 % at ss, 25.3 % at sf and 21.3 % at fs (runs ``fault2`` and
``fault3``). A column swing that comes out negative now fails the row too,
since the error divides by its magnitude. At ff the fault gives 5.2 %,
within the row's limit. There the wordline's edge from 10 % to 90 % of its
peak takes 259 ps against 146 ps on the clean circuit, and the model's ramp
is fitted to it.

Sampling switches at the latch inputs
-------------------------------------

The first attempt to make the latch decide on the bitline at SAE put a
transmission gate in front of each input of the pair, opened by SAE, so that
the pair would compare two frozen nodes however long it integrated. In the
offset bench it looked good, with 9.1 and 9.6 mV of sigma and means of 1.9
and -8.8 mV at sf and fs (run ``off_mc``, schematic). On the read path at
ss it failed. At 1.62 V, -40 C neither half of the gate conducts well in
the middle of the rail, so the sampled node lagged the falling bitline by
over 100 mV, and once the tail turned on it pulled both floating gates down
to about 0.85 V through their gate-source capacitance. The pair then
starved, and the latch had not resolved 1.2 ns after SAE, so a stored 0 at
codes 4 to 7 read as the last value of Q (run ``p_ss6``). The switches were
dropped for a wordline cut, described below.

A fast tail on SAE on the floating bitline
------------------------------------------

The second attempt gated a strong tail (1.0 um, minimum length) directly by
SAE, so that the first stage would integrate within about 40 ps of SAE's
midpoint. The pair then kicked the floating bitline down by 204 to 234 mV,
and the offset came out at 36.6 mV sigma at sf with means of 56 to 75 mV
(run ``off_b``). On the read path at ss the stored 0 still read correctly
with the bitline 157 mV above VREF at SAE, because the bitline kept falling
while the first stage integrated (run ``s4``). The weak tail on the local
delayed clock stayed, and the bitline is now stopped instead.

The read wordline cut, and the mean offset without the late compensation
------------------------------------------------------------------------

The bitline is now stopped where the latch compares it. The replica's
detector output DETB drives a 3 um pull-down on every read wordline two
stages before SAE rises, and the decoder's clock follows one stage after
DETB. At ss, code 6, the read wordline falls through its midpoint 30 ps
before SAE and the stored-0 bitline stays within a few millivolts from there
to the tail's turn-on, so a stored 0 flipped at code 3, where its bitline sat
21 mV above VREF at SAE, and read as 1 below it (runs ``p_ss6`` and ``s6``).

Dropping the compensation pair on the late clock sae_d (finding 25 of the
review) and gating the first-stage reset by PRE_N moved the mean offset to
38 to 61 mV at the five corners, with 10.7 to 16.6 mV of sigma (run
``off_c``). Widening the compensation devices on sae_f from 0.63 to 1.0 um
brought the mean at sf back to 4.7 mV with 15.9 mV of sigma (run
``off_d``).

The replica with the drawn loads
--------------------------------

With the extracted wordline and bitline wire on the replica (27.2 and
6.7 fF in place of 11 and 4 fF) and a sense column whose input no longer
carries the late compensation pair, SAE fired so late that the stored-0
bitline had fallen 1.16 V below VREF at ss, code 4 (run ``s1``). Doubling
the discharge cells to 14 gained only 28 ps, because the detector and the
SAE driver took 245 ps after the replica bitline passed 0.8 V (run ``s2``).
The replica wordline now has its own NOR on RCLKB and DETB, one stage ahead
of a decoder row, the detector's PMOS is 10 um, and four trim steps are
always on. At code 4 the stored-0 distance at SAE is then 436 to 562 mV
and the stored-1 distance, which binds, 310 to 328 mV, and code 0 gives
86 to 143 mV at the five corners (run ``s7``). The margin bench then had sf
and fs program code 4, since the weakest bit kept only 88.5 and 84.2 mV at
code 2 there (run ``model``), so a fifth step went in, and every corner now
programs code 2 or 3 while code 0 still fails, with 67 mV at ss (run
``model5``).

The model's swing
-----------------

With the cut in place the model bench gave swing errors of 11.8 to 61.3 %
against the column (run ``full``). Two errors stacked. The capacitance bench
took the latch's input at its AC operating point, where the first stage's
floating tail node settles where a read never leaves it, and the model's
wordline ramped to VDD while the cut stops a real wordline at 1.2 to 1.5 V.
The capacitance is now taken on a ramp of RBL at about a read's slew, and
each code's wordline ramps to its own measured peak. The errors are 3.3 to
7.5 % (run ``model5``), and under the planted weak wordline driver the model
bench fails by its figure at ff, sf and fs (308, 2546 and 21 %) and prints
no figure at tt and ss, where the weak wordline gives a replica line that
does not rise with code (run ``f1``, on a patched copy).

Sense column energy
-------------------

With the first cut of the new latch the sense columns took 9.29 pJ a cycle
at tt on the extracted array, twice the earlier design's 4.59 pJ (a run of
``make power`` whose folder the run after the fix replaced). The first-stage reset was then gated by PRE_N,
which falls at the clock's falling edge, while SAE and with it the
second-stage tail fall only after the replica bitline has been precharged
again. For those 300 to 600 ps the reset held dn and dp high, the
second-stage reset devices pulled OUTP and OUTN low, and the tail pushed
current into them. A bench of one sense column over four reads (not a
sign-off bench) gave 0.248 pJ a column and cycle with SAE falling 300 ps
after PRE_N and 0.331 pJ with 600 ps (runs ``en1`` and ``en4``), against
0.223 pJ with the reset gated by SAE, which does not depend on the gap
(runs ``en2`` and ``en3``).
The reset is gated by SAE again, two stages ahead of the tail.

Clocking the second stage one stage after the tail brought the column to
0.210 pJ (run ``en5``) and the offset sigma at sf to 12.8 mV (run
``off_t``). Gating the
second-stage tail by dn and dp themselves broke the latch (searches clipped
at the window's edge, means of -139 to -176 mV, run ``off_e``), and
halving the second stage's reset devices with a 2.0 um tail saved a further
7 % (run ``en8``) but raised the sigma at sf to 19.0 mV (run ``off_g``). The columns now
take 3.33 pJ a cycle (run ``power``), against the plan's 2.5 pJ, which stays
on the pending list.

The planted weak driver escaped the model bench
-----------------------------------------------

The clean-clone CI run of 7be2e59 passed every row but ended SIGNOFF FAIL on
the planted wordline-driver fault. With five trim steps always on, the weak
wordline was cut at a different height at each code, its midpoint moved
from code to code, and the fit data refused replica delays that did not
rise with code, so the model bench printed no swing at tt, ss and one more
corner and passed at the other two. The fit data now fits such delays as
they stand, with the line's worst residual in the report, and the bench
under the fault fails by its figure at ss, ff, sf and fs (92.6, 237, 1509 and
18.0 %, run ``f2`` on a patched copy). The clean bench's delays rise with
code, so its figures do not move.

Systematic offset of the first drawn sense column
-------------------------------------------------

The first drawing of the sense column passed DRC and LVS, and its offset
sigma met the 20 mV target, but the drawn latch's mean offset was -24.3,
-17.3 and -31.1 mV at tt, ss and ff (bench sense_offset, 40 samples),
against +4.1 mV for the schematic latch at tt. RBL floats on about 15 fF
during the decision while VREF sits on 2 pF, so wiring onto RBL moves the
decision and the same wiring onto VREF does not. The extraction put
0.27 fF between RBL and the RBL input device's own drain dn and 0.18 fF
between RBL and sae_f, and dn and dp were loaded unequally (dp had
0.44 fF to a VDD lane against 0.08 fF on dn, and 0.13 fF to sae_f).
Removing groups of coupling capacitors from that extraction put about
-11 mV on the couplings onto RBL and -16 to -20 mV on the loading of dn
and dp. Three drawings followed, each run over the 40 samples:

=====================================================================  ====================
Change                                                                 Mean, tt / ss / ff
=====================================================================  ====================
RBL as local interconnect under a VDD shield, the compensation pair    0.0 / +4.4 / -2.9 mV
under the input pair, mirrored dn and dp lanes
sae_f on the centre line under the tail, dn and dp off their reset     +2.3 / +6.2 / +0.2 mV
devices in local interconnect
the shield widened and mirrored, drain and tail contacts on the        +2.0 / +6.1 / -0.2 mV
lower half of the pair
=====================================================================  ====================

The third was kept, since the first left about -4 mV of wiring asymmetry
that happened to cancel part of the latch's own offset. RBL's coupling to
dn, sae_f, tail and SAE is now 0.021 to 0.036 fF, and the row
latch_offset_mean_drawn of the column's own configuration holds the mean
within 10 mV at tt, ss and ff.

Power of the drawn sense column
-------------------------------

With the drawn sense column's extraction in the whole register file, the
power row read 1.109 mW at tt (runs ``ds_full_tt`` and ``ds2_full_tt``,
rw_full), against the specification's 1.0 mW and 0.905 mW with the
schematic column. Those runs kept the schematic's 27 fF of wire estimate
on SAE and PRE_N beside the drawn tracks, about 0.009 mW. The power_blocks bench (run ``ds_power``) put the sense
columns at 4.67 pJ a cycle against 3.33 pJ, the control block at 2.59 pJ
against 2.16 pJ and the replica at 1.70 pJ against 1.42 pJ. One column on
its own supply took 0.2906 pJ a cycle on the bench sense_energy, against
0.2198 pJ for the schematic (runs ``se_drawn`` and ``se_schem``), and the
column's tracks added about 4.4 fF to SAE and 3.8 fF to PRE_N in each of
the 16 columns, which the replica and the control block drive. The nets
that switch on every read carried 1 to 4 fF of wire each (hold_b 4.1,
sae_f 3.2, outp and outn 2.9, dn and dp 1.8 fF).

Three attempts followed. The write-through load moved from the data
latches' outputs, which follow the pins while CLK is low, to the column's
write bitlines, and the wire estimates of SAE, PRE_N, BYPASS_N and LOAD
kept only their spines outside the sense row. The total stayed at
11.11 pJ a cycle (run ``p3``): the control block saved 0.12 pJ and the
sense columns 0.07 pJ, but the write bitlines' new run down the column cost
the write drivers 0.23 pJ. A compacted floorplan, with
the local clock inverters under the first stage, the output latch under
the second stage and SAE at the height of its gates, brought the column to
0.2882 pJ and SAE to 2.3 fF a column. With every wiring capacitor removed
from the column's extraction it still takes 0.2261 pJ, so even a column
without wire would leave the register file at about 9.6 pJ a cycle, and a
drawing with half of today's wire at about 10.3 pJ. The row can only be met
on the drawn column with a circuit that spends less on every read, so the
whole-circuit benches keep the schematic column, and the pending row
sense_layout_power holds the drawn figure.

Read access on the drawn sense column
-------------------------------------

On the first drawn column, rw_short at ss read in 2.92 ns (run
``ds2_rw_ss``) against 2.36 ns with the schematic column (run ``wb_ss``).
A probe of one column at tt put 120 ps on the latch's decision and 150 ps
on the output latch's rise, whose high-threshold series pull-up charges
4 fF of wire on hold_b. The write-through cut-off's series device had
already cost the normal reads about 85 ps at ss (2.30 against 2.215 ns,
run ``wt2``). Both stay inside the 3.0 ns stretch and the 4.0 ns limit.

The cells' read spread under the cut wordline
---------------------------------------------

The model gave each bit a read-current factor 1 + r z, with r taken by
moving each read device's gate by its threshold sigma while both gates sat
at VDD and RBL at VDD - 0.3 V (6.5 % at sf). A read never gets there. The
replica cuts the read wordline on its rising edge, at 1.36 to 1.39 V of
1.62 V at sf and code 4, and lower on its edges, where a threshold shift
moves the stack's current far more. The spread bench, 200 schematic cells
with the kit's mismatch on the read path's own code-4 wordline, each on the
column's load, put the sigma of a stored 0's distance at SAE at 123.8,
115.9 and 101.3 mV at ss, sf and fs, against the model's 81.0, 54.7 and
66.2 mV (runs ``sp1_ss``, ``sp1_sf`` and ``sp1_fs``).

The model now gives each bit a threshold shift of RA and of RD, drawn from
the read devices' own sigma (56 mV, from 1000 devices of their size), and
reads the stack's current from a table against RBL, RWL and RD's gate, so
that RA's shift lowers the wordline that the stack sees at every moment of
the cut read and RD's lowers QB. The table is the lone stack's current plus
the column's leakage, which must give the column's own current at a full
wordline within 1 %. A cell of the critical column is also integrated over
a grid of shifts, for the spread of its distance and for the chance that a
read of a random cell errs.

The read path that the model simulates also read a larger distance than the
whole register file, 521 mV at sf (run ``sp1_sf``) against 456 mV in the
sense bench (run ``s_sf``). It hung 14/15 of the wire outside the cut column
on each wordline, 1.6 fF short of the drawn 27.2 fF, so its wordline rose
7 ps earlier against the replica and the cut stopped it higher, and its
other fourteen cells sat on a quiet bitline. With the whole wire and
fourteen bitlines that fall as a word of zeros does, it reads 462 mV there
(run ``sp3``), and the model's sigma came within 5.8 to 12.8 % of the
samples' at the five corners.

The samples then showed the circuit short of the specification's margin.
At sf the weakest of the 200 cells kept 90.2 mV of distance at code 4, which
is 39 mV of read margin after four sigma of latch offset, and at fs
136.0 mV, or 96 mV of margin (run ``sp3``). The model's own weakest bit,
drawn with seed 1, kept 203 mV of margin at sf, because its stored 0 sits
about 55 mV above the column's transient there (swing error 5.9 %) and its
draw holds no cell as weak as the samples' weakest. A row driver and cut of
twice their width lifted the wordline to 1.61 V before the cut but fired
SAE 63 ps later, since the sixteen cuts load DETB (a read-path deck at sf,
``rp_A``). A sixth trim step always on, so that code 4 takes the delay of
the former code 5, fires SAE 17 ps later at sf and 28 ps later at ss. The
weakest of the 200 cells then keeps 172.4 mV at sf and 197.5 mV at fs, 121
and 158 mV of margin (run ``model``), read access at ss is 2.395 ns (run
``b_rw_ss``), and the scan programs code 2 or 3 again.

The read path's own check of its reads
--------------------------------------

At ss, 1.62 V, 85 C the margin bench counted three wrong reads among the
sixteen of its read path (run ``xb_ss85``), although both latches had
decided right at every code. It took Q 2.3 ns after the clock edge, and at
that crossing the output latch's high-threshold pull-up brings Q later, at
code 3 about 2.4 ns after the edge. The read path now counts the latches'
own decisions, and Q's timing is the read-access row's on the whole
register file.
