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
     - Tap rows parallel to the wordlines.
     - Not built yet. The array layout is pending.
   * - 4
     - Kickback of the sense latch on a floating RBL was not budgeted and
       could take 60 to 100 mV from a stored 1.
     - Degrades read margin
     - A double-tail latch with compensation devices that draw equal charge
       from RBL and VREF, and about 2 pF of MOS decoupling on VREF in
       circuits/regfile.spice.
     - The offset bench, which prints the kick on RBL and on VREF beside the
       offset of each sample. The peak kick on RBL (46 to 70 mV) and the
       mean offset at fs (-12 mV) still miss the plan's budgets and are on
       the pending list. The sense bench's decision margin (the VREF shift
       that flips each decision) is not built yet and is pending.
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
     - The layout must label q_ROW_COL and qb_ROW_COL.
     - Not built yet. The layout is pending.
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
     - Fixed in the bench, layout not built yet
     - The sense bench writes row 10 in the read cycle, with D = 0x0000 and
       then 0xFFFF, so WBL falls in every column in one run and WBLB in the
       other. The layout must place VDD or VSS between RBL and the write
       bitlines.
     - The sense bench (row read_distance). The layout rule is on the
       pending list.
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
     - Still open, listed
     - The least high time must be the larger of the write pulse plus 1 ns
       and the time until the SR latch has switched at code 7 at the slowest
       crossing, and its limit run must include code 7. In this design the
       write side is the larger one so far. At ss, 1.62 V, SAE fires 1.10 ns
       after the CLK pin at code 4 and 1.17 ns at code 7 (replica bench at
       both temperatures, runs ``rep_ctrl`` and ``rep_x85``), and Q settles
       2.00 ns after CLK at code 4 (rw_short at ss). The write pulse of
       rf_ctrl alone lasts 2.19 ns at ss, 1.62 V, 85 C (a debug deck with
       estimated decoder loads, not a bench), so the write side asks for
       about 3.2 ns of high time against about 2.1 ns for a read at code 7.
     - The limit run at code 7 is not built yet and is on the pending list.
   * - 6
     - March C- with all-0 and all-1 words passes a short between adjacent
       columns.
     - Not built yet
     - The BIST must repeat March C- with 0x5555 and its inverse, and its
       RTL bench must plant an adjacent-column short and require BIST_FAIL.
     - The BIST is not built yet. The rule is on the pending list.
