welkin-regfile datasheet
========================

welkin-regfile is a 16-word by 16-bit register file with one write port and
one single-ended read port, built from SKY130 1.8 V transistors for the
channel filter of a low-power radio baseband. Both ports run from one clock
at 100 MHz. The cell is an 8T cell (6T storage and a two-transistor read
stack), drawn as the ultra-thin notchless cell, and each read bitline is
sensed single-ended against a reference from outside. A replica bitline
with a 3-bit load sets the sense-enable time, and a March C- controller
tests the array over both ports in production.

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted array. The run ``ci`` is the
sign-off as ``.ci/run`` calls it on a clean clone. The other runs are
``signoff sim`` runs, named by their folder under ``build/signoff``, or the
make targets named beside them.

Block diagram
-------------

::

   CLK WE RE WA RA D          TM RST_N                        TRIM[2:0]
    |  |  |  |  |  |           |   |                               |
  +-v--v--v--v--v--v-----------v---v--+                            |
  | rf_bist: TM synchroniser, clock   |--> BIST_DONE, BIST_FAIL,   |
  | gate, March C-, functional mux    |    BIST_ADDR[3:0]          |
  +--+--------------------------------+                            |
     | WE RE WA RA D (from the pins while TM is low)               |
  +--v------------------------------------------------+            |
  | rf_ctrl: clock stages, input latches, precharge,  |            |
  | gated read clock, self-timed write pulse          |            |
  +--+--------+-------+--------+--------+-------------+            |
     | WCLK   | WAL   | DL     | RCLK   | RAL                      |
  +--v--------v--+    |    +---v--------v-----+    +---------------v--+
  | rf_decoder   |    |    | rf_replica: read |--->| rf_decoder       |
  | (write)      |    |    | clock cut at SAE,|RCLKW (read)           |
  +------+-------+    |    | 3-bit TG load    |    +------+-----------+
         | WWL        |    +--------+---------+           | RWL
  +------v------------+-------------|---------------------v-----------+
  | rf_array: 16 x 16 ultra-thin 8T cells, drawn                      |
  +------+--------------------------|-------------+-------------------+
         | WBL, WBLB                | SAE         | RBL
  +------+---------+      +---------v-------------v--+
  | rf_wdrv x16    |      | rf_sense x16: precharge, |<-- VREF
  +----------------+      | double-tail latch, SR    |
                          | latch, Q driver          |
                          +------------+-------------+
                                       | Q[15:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock of both ports, 100 MHz
   * - WE
     - in
     - Write enable, sampled at the rising edge
   * - WA[3:0]
     - in
     - Write address
   * - D[15:0]
     - in
     - Write data
   * - RE
     - in
     - Read enable, sampled at the rising edge. With RE low no wordline,
       replica or sense enable fires and Q holds.
   * - RA[3:0]
     - in
     - Read address
   * - Q[15:0]
     - out
     - Read data, held until the next read
   * - TRIM[2:0]
     - in
     - Sense-enable delay code, static. Code 0 is the fastest. Tie it to 4
       (binary 100) when nothing is programmed.
   * - VREF
     - in
     - Sense reference, VDD - 0.30 V nominal, decoupled on chip by 2 pF
   * - TM
     - in
     - Test mode. Rising, it starts the BIST once. Low, the pins WE, RE, WA,
       RA and D reach the register file.
   * - RST_N
     - in
     - BIST reset, active low, asynchronous
   * - BIST_DONE
     - out
     - The BIST has run every element and checked the last read
   * - BIST_FAIL
     - out
     - A read differed from the expected word
   * - BIST_ADDR[3:0]
     - out
     - Address of the first failing read, held until RST_N
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

A read of the row that is written in the same cycle returns undefined data.
The BIST never issues one.

Operation
---------

While CLK is low the input latches are transparent, the read and replica
bitlines are precharged and both decoders settle on the next addresses. At
the rising edge the latches close on the first clock stage and the
precharge turns off. If RE was high the read clock fires the selected read
wordline and the replica's. Each cell that stores 0 pulls its bitline down,
and the replica's bitline falls at a rate set by the trim code. When it has
fallen past its detector, SAE fires the 16 latches, which compare each
bitline with VREF, and the SR latches drive Q. SAE also cuts the read clock,
so the read wordlines fall 240 to 410 ps later at code 4 and a bitline
that reads 0 stops at 0.07 to 0.33 V, except at sf, where it still
reaches VSS. If WE was high a self-timed write pulse drives
the selected write wordline, and the write drivers park both bitlines high
again only after the wordline has fallen. At the falling edge SAE resets
and the precharge starts again.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Source
   * - Clock frequency
     - 100 MHz
     - every whole-circuit bench
   * - Setup of WE, RE, WA, RA, D to CLK rising
     - 1.0 ns
     - rw_short, whose inputs hold each value only from the setup before to
       the hold after each edge, 0 errors at every corner (run ``ci``)
   * - Hold after CLK rising
     - 0.3 ns
     - the same
   * - Least CLK high time
     - 4.5 ns
     - the write wordline falls through 10% of VDD 3.42 ns after CLK at ss,
       1.62 V, 85 C, plus 1 ns before the latches reopen (``make timing``)
   * - Read access, CLK to Q, code 4
     - 2.041 ns at ss, 1.62 V, -40 C
     - row read_access, extracted array (run ``ci``)

.. image:: access.png

Read access against supply and temperature at the slow process corner, on
the whole register file with the extracted array, code 4 (run
``access_ss``, and ``access_ss_hot_high`` for 1.98 V and 85 C). The worst
is 2.04 ns at 1.62 V and -40 C.

Specification
-------------

.. list-table:: Rows of the specification (run ``ci``)
   :header-rows: 1
   :widths: 30 15 15 20 20

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - read_access: Read access, CLK to Q, code 4
     - at most 4.0 ns
     - 2.041 ns
     - ss, 1.62 V, -40 C
     - extracted array
   * - read_access_stretch: Read access, stretch
     - at most 3.0 ns at ss
     - 2.041 ns
     - ss, 1.62 V, -40 C
     - extracted array
   * - read_distance: Smaller distance of RBL from VREF at SAE, code 4
     - at least 100 mV
     - 185.6 mV
     - fs, 1.62 V, 85 C
     - extracted array
   * - latch_offset: Latch offset, one sigma of 40 samples (design target)
     - at most 20 mV
     - 19.35 mV
     - sf, 1.62 V, -40 C
     - schematic latch on the drawn column's load
   * - read_margin: Read margin, distance less 4 sigma (goal)
     - at least 100 mV
     - 108.2 mV
     - worst distance and worst sigma
     - extracted array and schematic latch
   * - hold_snm: Hold noise margin, mean less 3 sigma, 1.62 V
     - at least 150 mV
     - 428.8 mV
     - sf, 1.62 V, -40 C
     - schematic cell
   * - write_margin: Write margin, mean less 3 sigma, 1.62 V
     - at least 250 mV
     - 342.9 mV
     - fs, 1.62 V, 85 C
     - schematic cell
   * - leakage: Array leakage a bit
     - at most 2 nA
     - 0.057 nA a bit
     - ff, 1.98 V, 85 C
     - extracted array
   * - leakage_stretch: Array leakage a bit, stretch
     - at most 0.5 nA
     - 0.057 nA a bit
     - ff, 1.98 V, 85 C
     - extracted array
   * - power: Power, a write and a read every cycle
     - at most 1.0 mW
     - 0.950 mW
     - tt, 1.8 V, 27 C
     - extracted array
   * - function_full: Read errors, whole pattern
     - 0
     - 0 errors
     - tt
     - extracted array
   * - function: Read errors, short pattern
     - 0
     - 0 errors
     - every corner
     - extracted array
   * - model_swing: Model's RBL swing against the column's
     - at most 15 %
     - 7.97 %
     - ss, 1.62 V, -40 C
     - model against the extracted column
   * - bist_bench: BIST RTL bench, failures
     - 0
     - 0 failures
     - logic
     - RTL
   * - bist_reset: BIST reset test, unknown outputs
     - 0
     - 0 unknown outputs
     - logic
     - RTL
   * - bist_setup: BIST setup slack, 100 MHz, 5 % derate
     - at least 0 ns
     - 3.082 ns
     - slow Liberty
     - routed block
   * - bist_hold: BIST hold slack, 5 % derate
     - at least 0 ns
     - 0.072 ns
     - fast Liberty
     - routed block
   * - bist_route: BIST route violations
     - 0
     - 0 violations
     - 
     - routed block

The project adds rows of its own: no storage node may differ from the
expected words after any cycle (0 errors in rw_short, 0 errors
in rw_full), the write bitlines are released after the wordline
(196.1 ps at the least), every trim code is slower than the one
below (6.9 ps a code at the least), no storage node leaves its
rail in the leakage run (0.00025 mV at the most), the trim scan finds
a code with its guard step within 0 to 7 at every corner (code 4 at
the most), and the BIST takes at most 0.05 mW in normal use
(0.046 mW). The drawn array's own configuration holds its read-bitline
capacitance to 15 fF (10.39 fF).

Read margin and trim
--------------------

The read margin is the smaller distance of the read bitline from VREF at
sense enable, for a stored 0 and a stored 1 with the worst data in the other
rows, less 4 sigma of latch offset. The model (``make model``) predicts it
for every trim code at each corner from block simulations of the read path
at that corner: the replica's delay against code, the cell's read current
against bitline and wordline voltage, the extracted column's capacitance,
the wordline's edge, the latch offset from each device's threshold shifted
by its mismatch sigma, and the noise at the latch input from ``.noise``,
which is an estimate. Its bitline swing at code 4 agrees with the extracted
column's transient within 7.97 % (row model_swing, run ``ci``).

.. list-table:: Model at code 4 (run ``model7``, extracted column)
   :header-rows: 1
   :widths: 16 12 12 12 14 14 10 10

   * - Corner
     - Swing, model against column
     - d0
     - d1
     - Read margin
     - Less mean offset
     - Offset mean, sigma
     - Bit-error rate
   * - ss, 1.62 V, -40 C
     - 630.0 against 583.5 mV (8.0 %)
     - 303.0 mV
     - 327.0 mV
     - 250.9 mV
     - 250.3 mV
     - 0.5, 13.0 mV
     - 1e-8
   * - tt, 1.8 V, 27 C
     - 707.5 against 670.1 mV (5.6 %)
     - 371.2 mV
     - 336.3 mV
     - 283.8 mV
     - 278.9 mV
     - -4.8, 13.1 mV
     - 7.5e-18
   * - ff, 1.98 V, 85 C
     - 780.4 against 746.5 mV (4.5 %)
     - 436.6 mV
     - 343.7 mV
     - 287.4 mV
     - 274.6 mV
     - -12.8, 14.1 mV
     - 8.5e-33
   * - sf, 1.62 V, -40 C
     - 760.1 against 706.7 mV (7.5 %)
     - 433.6 mV
     - 326.5 mV
     - 263.2 mV
     - 249.4 mV
     - 13.7, 15.8 mV
     - 2.4e-18
   * - fs, 1.62 V, 85 C
     - 567.4 against 539.7 mV (5.1 %)
     - 232.1 mV
     - 335.3 mV
     - 187.0 mV
     - 172.3 mV
     - -14.7, 11.3 mV
     - 1.6e-6

The bit-error rate is the mean over the 256 bits of one read, with the
latch offset, the noise estimate (0.9 to 1.4 mV) and the cell's read-current
mismatch (4.2 to 8.5 % relative sigma) in it. At fs the cell's mismatch sets
it: a relative sigma of 8.3 % spreads the swing of a bitline reading 0 by
about 47 mV. The 16 rows of a column are equal in the model, and the
columns differ only by their extracted wire, so the 256-bit scan that
``make model`` prints puts the two edge columns, 0 and 15, first.

The distance less the mean offset's magnitude less 4 sigma is given beside
the specification's figure, because the mean offset of the latch reaches
14.7 mV at fs. The decision margin, the VREF shift at which each read of the
critical column flips at code 4, checks the model's distances directly
(``make decision``, read path with the extracted column):

.. list-table:: Decision margin at code 4 (``make decision``, run ``decision``)
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Stored 0, VREF moved down
     - Stored 1, VREF moved up
     - Model's flip points, d0 plus and d1 less the mean offset
   * - ss, 1.62 V, -40 C
     - 499.8 mV
     - 323.7 mV
     - 303.6 and 326.5 mV (run ``model7``)
   * - tt, 1.8 V, 27 C
     - 852.5 mV
     - 330.8 mV
     - 366.3 and 341.1 mV (run ``model7``)

The stored 1 flips 3 and 10 mV short of the model's point. The model stops
at SAE, while the latch's kick and the read wordline's fall still reach the
floating bitline during the decision. No run has separated the two. A bitline reading 0 keeps falling while the latch integrates its
input, so its read flips only with VREF much further down than its distance
at SAE, and the specification's figure at SAE is the conservative one.
The searches resolve 0.6 mV.

.. image:: margin.png

Read margin and array bit-error rate against trim code at ss, tt and ff,
from the model (run ``model7``).

``make trimscan CORNER=ss`` steps the code at 1.62 V on the read path with
the extracted critical column, takes the fastest code whose read margin is
at least 100 mV, adds one guard step and prints the code to program. The
row trim_range requires such a code within 0 to 7 at every corner:

.. list-table:: Read margin against code and the code the scan programs (run ``model7``)
   :header-rows: 1
   :widths: 20 60 20

   * - Corner
     - Read margin at codes 0 to 7
     - Code programmed
   * - ss, 1.62 V, -40 C
     - 57, 106, 154, 203, 251, 275, 275, 275 mV
     - 2
   * - tt, 1.8 V, 27 C
     - 106, 160, 213, 266, 284, 284, 284, 284 mV
     - 1
   * - ff, 1.98 V, 85 C
     - 153, 211, 268, 287, 287, 287, 287, 287 mV
     - 1
   * - sf, 1.62 V, -40 C
     - 109, 175, 241, 263, 263, 263, 263, 263 mV
     - 1
   * - fs, 1.62 V, 85 C
     - -7, 42, 91, 139, 187, 235, 282, 290 mV
     - 4

The codes above are programmed at each corner's own supply. At 1.62 V,
where the scan steps the code, it programs code 2 at ss, tt and ff, code 1
at sf and code 4 at fs (runs ``model7``, ``make trimscan CORNER=tt`` and
``x9_ff85lv``).

The model's line through the replica's delays, from the read wordline to
SAE, rises by 7.7 ps a code at ff, 10.2 at tt, 11.8 at sf, 14.6 at ss and
17.0 at fs, from 101, 137, 156, 212 and 186 ps at code 0, and lies within
2.2 ps of every simulated code (run ``model7``). The margin stops rising
once the stored 0's distance has passed the stored 1's.

Cell stability
--------------

.. image:: butterfly.png

Hold transfer curves of the schematic cell at sf, 1.62 V, -40 C, the
corner of the worst hold_snm (run ``curve_hold_sf``, no mismatch).

.. image:: write_sweep.png

Storage nodes against the write wordline at fs, 1.62 V, 85 C, the corner of
the worst write_margin (run ``curve_write_fs``, no mismatch).

Power and leakage
-----------------

.. list-table:: Power at tt, 1.8 V, 27 C, 100 MHz, a write and a read every cycle
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - Power
     - Source
   * - rf_ctrl: clock tree, input latches, write pulse, replica write
       wordline
     - 0.209 mW
     - ``make power``, extracted array (run ``power``)
   * - rf_decoder, write
     - 0.044 mW
     - the same
   * - rf_decoder, read
     - 0.042 mW
     - the same
   * - rf_wdrv x16 with the write bitlines
     - 0.105 mW
     - the same
   * - rf_array
     - 0.013 mW
     - the same
   * - rf_sense x16 with the read-bitline precharge
     - 0.459 mW
     - the same
   * - rf_replica with the read wordline clock
     - 0.078 mW
     - the same
   * - Register file, the sum
     - 0.950 mW
     - the same
   * - Register file, row power
     - 0.950 mW
     - rw_full, extracted array (run ``ci``)
   * - BIST in normal use, its own (TM low, D toggling every cycle)
     - 0.046 mW
     - routed block's power report, typical corner (``flow/run.sh``, row
       bist_power)
   * - IP in normal use
     - 0.996 mW
     - goal ip_power_mw (run ``ci``)

The BIST's figure leaves out the charging of the register file's input
pins, which its mux drives, since the power row leaves it out for the host
too. With it the routed block takes 0.056 mW.

.. list-table:: Leakage at ff, 1.98 V, 85 C
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Value
     - Source
   * - Array leakage a bit, worst stored data, write bitlines parked high
     - 0.057 nA a bit
     - row leakage, extracted array (run ``ci``)

Area
----

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Cell
     - 6.455 x 1.770 um, 11.43 um2
   * - Array with its three tap rows
     - 103.28 x 32.04 um, 0.00331 mm2
   * - BIST, routed on sky130_fd_sc_hd
     - 80 x 80 um die, 241 standard cells of 1763 um2 (``flow/run.sh``)

.. image:: layout_cell.png

The drawn cell (``layout/rf_array.py``).

BIST
----

rf_bist runs March C- once when the synchronised TM rises after reset: w0,
up r0 w1, up r1 w0, down r0 w1, down r1 w0 and r0, first with 0x0000 and
0xFFFF and then with 0x5555 and 0xAAAA, so that a short between adjacent
columns fails. Reads use the read port and writes the write port, one
operation a cycle, and each read is checked at the next rising edge. The
first failing address is captured, and BIST_DONE, BIST_FAIL and BIST_ADDR
hold until RST_N. If TM falls during the run, the pins return to the
functional path and the run is abandoned. The BIST's registers run on the
kit's clock gate, which opens only while the synchronised TM is high.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Result
     - Source
   * - RTL bench: clean run and 13 fault cases (stuck-at 0 and 1, two
       transition faults, column and row coupling, idempotent and
       inverting, two decoder faults, AND and wired-OR column shorts, TM
       dropped mid-run)
     - 0 failures, every fault with its expected first address
     - ``tb/run_rtl.sh``, row bist_bench (run ``ci``)
   * - Reset test in Icarus, TM low and high
     - 0 unknown outputs
     - ``tb/run_reset.sh``, row bist_reset (run ``ci``)
   * - Stock OpenROAD flow, 100 MHz, ss 100 C 1.60 V and ff -40 C 1.95 V
       Liberty, 5 % derate
     - setup slack 3.082 ns, hold slack 0.072 ns, 0 route violations
     - ``flow/run.sh``, rows bist_setup, bist_hold and bist_route (run
       ``ci``)
   * - March C- on the transistor register file with the extracted array,
       TRIM = 3, tt
     - BIST_DONE high, BIST_FAIL low, no failing address, 160 operations
       in each data background, 63 min 15 s
     - ``make bist TRIM=3`` (run ``trim3``)

.. image:: bist_routed.png

The routed BIST (``flow/run.sh``).
