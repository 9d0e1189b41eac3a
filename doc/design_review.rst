Design review
=============

The plan of the register file was reviewed before any circuit was drawn, by
working concrete cases through it, and a second set of cases came later from
another reading of the plan and the specification. This table keeps each case
that held, its severity, the fix and the test or run that covers it. Cases
whose part is not built yet stay on the pending list (``signoff/pending``)
with the rule that the part must follow.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the input latches closed 0.3 to 0.4 ns after the CLK pin, later
       than the quoted hold, so an address or data bit that changed just
       after the hold still reached the write.
     - Blocks function
     - The latches close on the first clock stage, one inverter after the
       pin (rf_ctrl). Setup 1.0 ns and hold 0.3 ns are the pattern's.
     - rw_short at every corner, whose inputs hold each value only from
       1.0 ns before to 0.3 ns after the edge and carry the inverse
       otherwise. The crossing runs of rw_short at ff, 1.98 V, -40 C and at
       ss, 1.62 V, 85 C (``x_ffm40`` and ``x_ss85``) gave no read or storage
       error.
   * - 2
     - With both write bitlines at the data, both pass gates of a cell leak,
       which makes five paths where the budget had four.
     - Blocks leakage
     - rf_wdrv parks WBL and WBLB high outside the write pulse, so exactly
       one pass gate leaks in every data state.
     - The leakage bench at ff, 1.98 V, 85 C with every cell storing 0,
       which fails when a storage node sits more than 0.1 V from its rail.
   * - 3
     - A tap column every 8 columns cannot reach the n-well stripes of a
       thin cell.
     - Blocks layout
     - Tap rows parallel to the wordlines, at the top, at the bottom and
       between rows 7 and 8 (layout/rf_array.py).
     - DRC of the drawn array in KLayout's deck and Magic's full rules, and
       LVS, in the array's configuration. The script prints the largest
       distance from a gate to a tap of its own stripe or strip, 7.17 um.
   * - 4
     - Kickback of the sense latch on a floating RBL was not budgeted and
       could take 60 to 100 mV from a stored 1.
     - Degrades read margin
     - A double-tail latch with compensation devices that draw equal charge
       from RBL and VREF, and about 2 pF of MOS decoupling on VREF in
       circuits/regfile.spice.
     - The offset bench, which prints the kick on RBL and on VREF beside the
       offset of each sample. With the array's own column on RBL the peak
       kick (55 to 101 mV) and the mean offset at fs (-14.7 mV) still miss
       the plan's budgets and are on the pending list (run ``ci``). The
       decision margin (the VREF shift that flips each decision of the
       critical column at code 4) is recorded by ``make decision``: 499.8
       and 323.7 mV for a stored 0 and 1 at ss, 852.5 and 330.8 mV at tt
       (run ``decision``, extracted column).
   * - 5
     - Trim loads behind NMOS switches charge only to VDD - Vt at low supply
       and never join the replica bitline in time.
     - Trim does nothing at ss
     - Transmission-gate switches in rf_replica.
     - The replica bench, which steps the code from 0 to 7 at every corner
       and prints the smallest delay step (row replica_steps, at least
       1 ps). It found the codes out of order with one switch a bit, which
       is now fixed. The fit in the model and ``make trimscan`` are not
       built yet and are pending.
   * - 6
     - A read with RE low fired the wordline of RA and changed Q.
     - Breaks the Q hold
     - The read clock is gated by the latched RE, so with RE low no read
       wordline, replica wordline or SAE fires.
     - rw_short cycle 6, which has RE low while RA points at a row holding
       the complement of the word on Q, and checks that Q holds.
   * - 7
     - CI time was counted without set-up, the second sense run, mismatch
       and faults.
     - Degrades the CI time aim
     - ``-j 4``, the planted fault on the one-cell write bench, rw_short kept
       to 8 cycles. The analyses run once each (ngspice in batch mode ran a
       .tran line twice) and use KLU.
     - CI's measured time, recorded in the README.
   * - 8
     - ``.ic`` on storage nodes needs those nets in the extracted array.
     - Blocks read distance after extraction
     - The layout script labels q_ROW_COL and qb_ROW_COL on the storage
       straps in the top cell.
     - The sense and leakage benches on the extracted array, whose ``.ic``
       lines reach every storage node (runs ``ext_ss`` and ``ci``).
   * - 9
     - ss at 85 C is likely slower than ss at -40 C at 1.62 V.
     - Degrades margin
     - Access and the write pulse are to be sized at the slower of the two.
     - rw_short at ss, 1.62 V, 85 C read in 1.988 ns against 2.001 ns at
       ss, 1.62 V, -40 C (runs ``x_ss85`` and ``rws_v12``), so the cold
       corner is the slower one, by 13 ps. The replica's code 4 delay is
       within 5 ps at both temperatures, and the sense bench gave 321.9 mV
       at the hot crossing. The offset bench gave 11.6 mV sigma there and
       12.3 mV at ff, 1.98 V, -40 C (runs ``off_x1b`` and ``off_x2b``).
       The crossings run once outside CI, as the specification asks.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - WE raised while CLK is high after a cycle with WE low reaches the
       write clock gate when the input latches reopen at the falling edge,
       before the internal clock has fallen, and starts a write pulse while
       WA and D may still change.
     - Fixed
     - WE and RE are latched a second time, transparent only once the gated
       clock phase is low, so the gate sees no change at the falling edge.
     - rw_short cycle 6 has WE low, WE high from the hold of cycle 5 into
       the low phase, and a write address whose inverse (row 3, holding
       0xAAAA and never written again) would take D = 0x0000. All 256
       storage nodes are compared with the expected words after every cycle
       (row storage_short).
   * - 2
     - The read margin was measured without a write in the same cycle,
       although a falling write bitline couples into the floating RBL.
     - Fixed
     - The sense bench writes row 10 in the read cycle, with D = 0x0000 and
       then 0xFFFF, so WBL falls in every column in one run and WBLB in the
       other. In the drawn cell the metal 1 of each RBL has VSS on one side
       and the RWL contact and VDD on the other, so no write bitline is its
       neighbour.
     - The sense bench on the extracted array, which keeps the coupling
       capacitors (row read_distance). Finding 13 below gives the figures.
   * - 3
     - A write that also reaches row r + 8 passes rw_full, because the
       checkerboard repeats every two rows.
     - Fixed
     - The rw measurement compares all 256 storage nodes with the expected
       contents after every cycle. A write into row r + 8 while it still
       holds its earlier word differs at once.
     - Rows storage_short (every corner) and storage_full (tt).
   * - 4
     - The leakage bench metered only the array supply, while the pass gates
       leak from the write bitlines and the read stacks from RBL.
     - Fixed
     - per_bit_na adds the current entering the array through every WBL,
       WBLB and RBL, measured by ammeters in the bench, to the array
       supply. The array supply alone and the periphery's own current are
       printed for information.
     - The leakage bench (rows leakage and leakage_stretch).
   * - 5
     - The least CLK high time was the write pulse plus 1 ns, which ignores a
       read at code 7 that needs longer.
     - Fixed
     - The least high time is the larger of the write wordline's end plus
       1 ns and Q settled at code 7, at the slower of ss cold and ss hot.
       The write side sets it: the selected WWL falls through 10% of VDD
       3.42 ns after CLK at ss, 1.62 V, 85 C, so the datasheet gives 4.5 ns.
     - ``make timing``: rw_short with CLK high for 4.5 ns of each cycle at
       ss, 1.62 V, -40 C and 85 C, at codes 7 and 4 (runs in
       ``build/timing/code7`` and ``build/timing/code4``).
   * - 6
     - March C- with all-0 and all-1 words passes a short between adjacent
       columns.
     - Fixed
     - rf_bist repeats March C- with 0x5555 and 0xAAAA after 0x0000 and
       0xFFFF.
     - The RTL bench's two column-short cases (AND and wired OR of bits 6
       and 7), which raise BIST_FAIL at address 0 in the second data
       background only (``tb/run_rtl.sh``, row bist_bench).

Review of the first landing
---------------------------

The whole register file was read as first landed: its netlists, the
waveforms of a sense run at each of ss, 1.62 V, -40 C and ff, 1.98 V, 85 C,
an AC run of one column and a whole sign-off run. Findings 10 and 16 (the
trim's range and the mean offset in the read margin) came with the model and
are in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 11
     - At ss, 1.62 V, -40 C a write bitline rose through 10% of VDD
       225 ps before the selected WWL fell through 10% (run
       ``release_base_ss``), and the stored 0 of the written row rose to
       0.15 V under the open wordline.
     - Fixed
     - The write drivers' enable is WCLK or a replica write wordline, which
       has a decoder row's NAND and driver and the load of a drawn row
       (32 pass gates and the extracted 23.7 fF of wire). The bitlines are
       released three gates after the replica wordline has fallen.
     - The project row write_release on rw_short at every corner, the
       least time from WWL falling through 10% to a write bitline rising
       through 10%, at least 0 ps. It read 416.8, 269.9, 196.1, 366.0 and
       313.2 ps at ss, tt, ff, sf and fs, and 397.0 and 192.1 ps at the
       crossings ss, 1.62 V, 85 C and ff, 1.98 V, -40 C (runs
       ``release_ss2`` to ``release_x_ffm40``), and the same at the five
       corners in run ``ci``.
   * - 12
     - The offset bench floated RBL on 15 fF and the latch's input, about
       25 fF, against 18.5 fF for the array's column with its sense
       column.
     - Fixed
     - The bench's RBL carries 16 rf_bitcell instances and 5.5 fF of
       metal, which makes the column's 10.4 fF, the figure of the drawn
       array at ss (row rbl_cap). The lighter line is kicked harder, so the
       sigma rose, from 17.3 to 19.3 mV at sf (run ``off_ext_sf``).
     - The offset bench (row latch_offset): 14.9, 15.2, 15.7, 19.3 and
       12.4 mV sigma at tt, ss, ff, sf and fs (run ``ci``).
   * - 13
     - The schematic array had no capacitance between lines, so a falling
       write bitline could not couple into the floating RBL in the sense
       runs.
     - Fixed
     - The array is drawn with VSS beside each RBL on one side and the RWL
       contact and VDD on the other, and every whole-circuit bench runs its
       extracted netlist, which keeps the coupling capacitors. RBL7's
       wiring is 6.73 fF: 2.80 to VSS, 1.14 to VDD, 1.07 to the sixteen
       RWL, 0.73 to the sixteen WWL, 0.83 to its column's storage nodes,
       0.018 to RBL8, 0.004 to WBL7 and none to WBLB7
       (``layout/coupling.py`` on the extracted netlist).
     - The sense bench on the extracted array, with row 10 written in the
       read cycle: 319.7 mV at ss (run ``ext_ss``), against 319.5 mV on the
       schematic, and 320.2 mV at the worst corner in run ``ci``.
   * - 14
     - Power had 8% of margin (0.916 mW at tt) before any wire was drawn.
     - Measured, met with 2.9% left
     - The power_blocks bench meters each block's supply apart. The sense
       columns with their precharge take half of the energy and the clock
       tree with the input latches a fifth, so a reduction would start at
       the read bitline's swing, which the trim's re-timing in the model's
       issue shortens.
     - The breakdown in the README (runs ``power_blocks_tt`` on the
       schematic and ``power_ext_tt`` on the extracted array), and the power
       row on the extracted array, 0.971 mW (run ``ci``), 2.9% under the
       limit.
   * - 15
     - The planted wide pull-up was caught only because 5 of 200 write runs
       printed nothing.
     - Fixed
     - The write bench ramps WWL on to twice the supply at the same slope,
       so a cell that does not flip at VDD gives its negative margin. Good
       cells gave the same figures to every printed digit.
     - The write bench at fs (run ``write_sweep_fs``, 342.9 mV) and the
       same with the planted fault (run ``write_sweep_fault_fs``,
       -123.3 mV, so the row fails by its figure, 6 of 40 samples
       negative).
   * - 20
     - One P-tap a column leaves every other substrate strip between the
       N-well stripes untapped.
     - Fixed
     - Each column's tap segment has an N-tap in its stripe and a P-tap
       under each of its two VSS lines, one in each substrate strip that
       the column touches, so every one of the 17 strips has P-taps in
       every tap row.
     - Magic's full DRC of the array in the array's configuration, and the
       layout script's largest distance from a gate to a tap of its own
       stripe or strip, 7.17 um.

Findings of the first landing closed with the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 10
     - At ss the column reading 0 had swung 1.15 V at SAE at code 4 (0.81 V
       on the extracted read path, run ``probe``), so the stored 1 set the
       margin at every code and every code passed.
     - Fixed
     - The replica discharges with seven cells instead of four, and each
       trim unit carries 22 read-stack drains instead of 16. At ss the
       model's read margin now rises by about 48 mV a code, from 56.9 mV
       at code 0 to 250.9 mV at code 4, so code 0 fails and the scan
       programs code 2. The read wordlines are also cut when SAE fires, so
       a bitline reading 0 stops at 0.07 to 0.33 V at every corner but sf.
     - The model bench at every corner (rows model_swing and trim_range,
       run ``model7``), and the sense bench, whose worst distance at code 4
       is 185.6 mV at fs (run ``rep722_sense``).
   * - 16
     - The read margin took 4 sigma of latch offset but not its mean,
       -12.2 mV at fs and 9.8 mV at sf.
     - Fixed
     - The model prints the distance less the mean's magnitude less
       4 sigma beside the specification's margin, from its own offset
       sensitivity run at each corner, and the datasheet quotes both.
     - The model bench's margin_less_mean_mv (run ``model7``) and the
       datasheet's read-margin table.

Review of the plan for the layout, the model and the BIST
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 17
     - March C- overlapped across the ports reads, at element turnarounds
       and at the change of data background, the row that the same cycle
       writes.
     - Fixed
     - rf_bist issues one operation a cycle, a read on the read port or a
       write on the write port, never both, so no cycle reads the row it
       writes. The RTL bench's model of the register file returns X for a
       read of the row written in the same cycle.
     - The RTL bench's clean case, which ends with BIST_DONE and no
       BIST_FAIL and also counts cycles that read and write at once (none),
       and ``make bist TRIM=3`` on the transistor register file.
   * - 18
     - With the write of row a and the read of row a + 1 in one cycle, a
       coupling fault that the write causes lands after the read's SAE and
       the next write hides it.
     - Fixed
     - Strict March order, one operation a cycle. The bench model applies a
       write's effect on other rows after that cycle's read.
     - The RTL bench's column and row coupling cases, idempotent and
       inverting, each with its expected first address.
   * - 19
     - An ungated BIST of about 30 flip-flops would take 0.1 to 0.2 mW in
       normal use.
     - Fixed
     - The BIST's state runs on the kit's clock gate after a synchronised
       TM. Only the three synchroniser flip-flops and the gate see the free
       clock. The flow builds no clock tree for them and leaves the ports
       unbuffered.
     - The routed block's power report in normal use (TM low, D toggling
       every cycle), 0.046 mW of the block's own, and the datasheet's power
       table, which adds it to the power row.
   * - 21
     - A trim scan and a model on the whole extracted register file would
       triple CI's time.
     - Fixed
     - The model's bench simulates the read path alone: the controller,
       the read decoder, the replica and two copies of the extracted
       critical column with their sense columns and the other latches on
       SAE.
     - CI's recorded time in the README.

The decision margin, the VREF shift at which a read of the critical column
flips, is recorded by ``make decision`` at tt and ss on the read path with
the extracted column at code 4, and the datasheet gives it beside the
model's distances.

The generated includes of the benches (presets, storage saves and dumps,
stimuli and the metered top level) now stand in ``benches/generated/``, each
naming its generator in its first line, and ``make generated`` fails when one
differs from its generator's output.

The kit's resistor and capacitor corners replace only the kit's resistors and
capacitors, and the register file has none, so they would move nothing. The
drawn wiring's resistance was checked instead with the array extracted with
resistance at ss, 1.62 V, -40 C. rw_short read in 2.005 ns against 2.004 ns
with capacitance alone, and the sense bench gave 319.9 mV against 319.7 mV
(runs ``ext_rc_rws_ss`` and ``ext_rc_ss`` against ``release_ss2`` and
``ext_ss``).

Review of the drawn array, the model and the BIST
-------------------------------------------------

The landed design was read with its drawn array: the waveforms of the sense
latch's internal nodes on the read path at ss and fs, the replica against
the extraction, the model's scan, the BIST's capture and result reader, the
layout's implants and CI's times.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 22
     - The first-stage tail turned on 198 ps after SAE at ss (167 ps at fs)
       and the latch resolved 411 to 419 ps after SAE, while the stored-0
       bitline fell 3.1 mV a ps. At code 0 the decision flipped only with
       VREF moved 580.7 mV, where the scan counted a failure.
     - Fixed, 2.4 mV over at ss
     - The replica's detector output DETB drives a 3 um pull-down on every
       read wordline two stages before SAE, so a bitline reading 0 has
       stopped when SAE rises, and the latch's tail conducts after SAE on
       a bitline that no longer moves. The first-stage reset is gated by
       SAE, two stages ahead of the tail's clock.
     - Project rows sample_delay, sample_shift and reset_tail_gap from the
       sense bench at every corner (run ``ci``: sample_shift at most 17.2 mV at sf, sample_delay -44.5 to -9.8 ps, reset_tail_gap at least 18.8 ps at ff), and ``make decision``
       at ss and tt at codes 4 and 0 (run ``decision``): for the value
       that binds every flip lies beyond the distance at SAE, by 52.4 and
       24.7 mV at ss and 7.8 and 28.4 mV at tt. The 52.4 mV at ss, code 4
       is 2.4 mV over the plan's 50 mV (pending row decision_spread).
   * - 23
     - The replica carried 11 and 4 fF of wire estimate where the drawn
       RWL5 and RBL7 carry 27.2 and 6.7 fF.
     - Fixed
     - The replica carries the extracted wire (``layout/coupling.py`` on
       the extracted array), has its own NOR one stage ahead of a decoder
       row on its wordline, and six trim steps always on, so code 0
       behaves as code 6 would without them.
     - The sense bench's timing and distance at every corner, the model's
       swing error at every corner, 3.1 to 7.1 %, and the trim codes, 2 or 3 at
       every corner at its own supply, with code 0 failing at ss (run
       ``model``), and 2 to 4 at 1.62 V (runs ``trimscan/tt`` and
       ``trimscan/ff``).
   * - 24
     - The read wordline fell 347 to 412 ps after SAE.
     - Fixed
     - The cut of finding 22 pulls it down before SAE.
     - Project row wordline_cut from the sense bench, within 150 ps of
       SAE's midpoint at every corner: from 38.9 ps before it to 0.9 ps after (run ``ci``).
   * - 25
     - The compensation on sae_d acted 200 to 430 ps after the decision.
     - Fixed
     - The sae_d pair and its clock are gone. The pair on sae_f, the tail's
       own clock, is 1.0 um wide, which brings the mean offset within
       10 mV.
     - The offset bench at every corner, means of 2.2 to 8.6 mV with 10.0
       to 12.8 mV of sigma (run ``ci``), and the kickback row on the
       pending list.
   * - 26
     - The IP took 1.006 mW in normal use, counting the charge of the
       register file's pins that the BIST's mux drives.
     - Mended, plan missed
     - The sense columns take 3.33 pJ a cycle, from 4.59 (run ``power``),
       and the register file 0.904 mW. The IP's goal now adds the BIST's
       power with that charge, 0.0557 mW.
     - The power row and the goal ip_power_mw, 0.905 and 0.961 mW (run ``ci``). The plan's
       2.5 pJ, 0.75 mW and 0.82 mW stay on the pending list
       (sense_energy, power_plan).
   * - 27
     - The 256-bit scan repeated one figure a column.
     - Fixed
     - Each bit draws its own threshold shifts of RA and RD (seed 1), the
       scan lists the weakest bits first, and the model prints the fraction
       of failing bits for that draw apart from the error probability of a
       read.
     - A model test in which one weak bit heads the list, and the weakest
       bit of ``make model``, row 15 of column 2 with RA 142 to 145 mV weak
       (run ``model``).
   * - 28
     - The model's offset sigma came from a sensitivity sum, 9 to 18 % low.
     - Fixed
     - The margin bench reruns the offset row's own 40 seeded samples of
       the schematic latch.
     - A test of the statistic, and ``make model``, whose sigma equals the
       row's (13.047095 against 13.04709 mV at ss, run
       ``helper_model/margin_ss``).
   * - 29
     - ``make bist`` read a mid-rail Q as 0 and passed a failing run.
     - Fixed
     - A Q bit between the bridges' thresholds reaches the RTL as unknown
       and counts as a mismatch. The result reader exits non-zero on
       BIST_FAIL, a missing BIST_DONE, or a missing or garbled log.
     - ``tests/test_bist_result.py``: the reader on passing, failing,
       unfinished and garbled logs, and Q at five levels through the
       bridges.
   * - 30
     - After TM fell mid-run two more BIST operations reached the register
       file, while rf_bist's header said it stopped at once.
     - Fixed
     - The header says which two operations still reach it, and the
       datasheet asks the host for two idle edges after TM falls.
     - The RTL bench's two mid-run TM cases, which count every pin that
       differs from the host's after those edges.
   * - 31
     - 512 Q and QB gate contacts lay inside P+ implant (licon.9).
     - Fixed
     - The implant is drawn in two boxes a cell, 0.110 um from each
       contact, and the layout script checks licon.9 itself.
     - ``tests/test_layout.py`` and the script's count, 0 of 1040, on
       every run. A pending row starting with 'tool:' says that neither
       sign-off deck checks the rule.
   * - 32
     - A same-cycle read of the row being written is undefined.
     - Fixed
     - Write-through. rf_ctrl compares the latched addresses, and on a
       match with WE and RE high the sense latch's outputs are cut off
       from the output latch, which the write pulse loads from the
       column's write bitlines.
     - rw_short's two write-through reads at every corner (rows
       write_through and write_through_access).
   * - 33
     - CI took 57 minutes on 8 cores.
     - Mended, plan missed by a minute
     - The model fault reruns only the fits and the swing, and the write
       bench's sweep runs at a 100 ps step, which moved the write margin
       at fs by 0.25 mV (runs ``write10`` and ``write100``).
     - CI's recorded time in the README: 46 min 26 s on a clean clone of
       7be2e59, with the faults at 683 s against 1,368 s (pending row
       ci_time).
   * - 34
     - Smaller points: rf_bitcell's strip comment, the read strip called
       unbroken, the array's drawn width, the RBL capacitance without its
       bias, rf_decoder's wordline comment, the flow's clock reference,
       the sense bench's start state of Q.
     - Fixed
     - Each mended in its file. The flow times every port from the CLK
       pin (setup slack 4.079 ns, hold slack 0.058 ns, run
       ``helper_bist_flow``), and each output latch of the sense bench
       starts at the opposite of its read.
     - The sense bench's read errors, 0 at every corner, now count a Q
       that has moved both ways in every column over its two runs.

Review of the plan for the sampling latch, the drawn sense column and write-through
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 35
     - A tail within 30 ps of SAE still decides on a later bitline, and a
       reset gated by SAE overlaps a tail gated by SAE.
     - Fixed
     - The bitline is stopped instead (finding 22), and the tail's clock
       follows SAE by two stages, so the reset is off first.
     - The decision bench and the row reset_tail_gap (finding 22).
   * - 36
     - Write-through has no defined moment.
     - Fixed
     - The match is latched while CLK is high and held to the next rising
       edge, BYPASS_N cuts the sense latch's outputs off for that time,
       and the load pulse is the write pulse gated by the unlatched match,
       so it acts only while the data latches are closed.
     - rw_short's write-through reads, each after a read of the opposite
       word, so every Q bit is forced both ways, and each followed by a
       cycle with RE low, one of which writes the row that RA points at.
   * - 37
     - A replica drawn in the array would share cells with real rows, and
       a drawn sense column would move the offset row off the schematic.
     - Fixed in part
     - The replica stays schematic with the extracted wire. The latch is
       its own leaf, rf_latch, listed without a layout, while rf_sense is
       drawn and has its layout key.
     - The offset bench's netlist names the schematic rf_latch (signoff's
       list of schematic cells), and LVS of the drawn sense column in its
       own configuration, whose offset row runs the extracted column.
   * - 38
     - The IP plan had no room for the plan's own additions.
     - Plan 0.82 mW
     - The IP's plan is 0.82 mW and the register file's 0.75 mW.
     - The power row and ip_power_mw (finding 26).
   * - 39
     - The model fault's bench would carry the 40 offset samples.
     - Fixed
     - The bench named model holds the fits and the swing only, and the
       bench named margin the samples, the margins, the scan and
       trim_range.
     - CI's recorded time (finding 33).

Review of the read path that samples at SAE
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 44
     - Write-through's cut-off would end before the sense latch resets,
       about 2.5 ns after the falling edge at ss, 85 C, and a load pulse
       that ends with CK2 races the data latches.
     - Fixed
     - The match is held in a latch that is transparent only while CLK
       is high, clocked as the input latches with its phases swapped, and
       BYPASS_N follows it until the next rising edge. The load pulse is
       WCLK gated by the unlatched match, which ends before the falling
       edge with the write.
     - rw_short's write-through reads at every corner, each followed by
       a cycle with RE low and then a read of another row, and the crossing
       run at ff, 1.98 V, -40 C (run ``wb2_ffm40``, 0 errors).
   * - 45
     - The model spread each bit's read current as at a full wordline,
       while the cut wordline spreads it twice as far.
     - Fixed
     - Threshold shifts read through the cut wordline, and a sixth trim
       step always on.
     - Row read_spread (run ``model``).
