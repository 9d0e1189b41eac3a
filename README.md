# welkin-regfile

welkin-regfile is a 16-word by 16-bit register file with one write port and
one single-ended read port, for the channel filter of a low-power radio
baseband. The modem rewrites filter taps through the write port while the
filter reads them through the read port, both on one 100 MHz clock. Every
block is a hand-written SPICE subcircuit of SKY130 1.8 V transistors, built
around an 8T cell (6T storage and a two-transistor read stack) whose read
bitline is sensed single-ended against a reference from the bench.

## Block diagram

```
 CLK WE RE WA[3:0] RA[3:0] D[15:0]                         TRIM[2:0]
  |  |  |     |       |       |                                 |
+-v--v--v-----v-------v-------v--------------------+            |
| rf_ctrl  clock stages, input latches, precharge, |            |
|          gated read clock, self-timed write pulse|            |
|          replica write wordline for WEN          |            |
+---+-------+---------+----+-------+------+--------+            |
    | WCLK  | WAL     |WEN | DL    | RCLK | RAL         PRE_N   |
+---v-------v---+     |    |   +---v------v----+                |
| rf_decoder    |     |    |   | rf_decoder    |   +------------v---+
| (write)       |     |    |   | (read)        |   | rf_replica     |
+------+--------+     |    |   +------+--------+   | replica row,   |
       | WWL[15:0]    |    |          | RWL[15:0]  | 3-bit TG load, |
+------v--------------+----+----------v-------+    | SAE driver     |
| rf_array   16 x 16 rf_bitcell (8T), drawn   |    +-------+--------+
+------+----------------------+---------------+            | SAE
       | WBL, WBLB [15:0]     | RBL[15:0]                  |
+------+---------+   +--------v------------------+         |
| rf_wdrv x16    |   | rf_sense x16: precharge,  |<--------+
| parks both     |   | double-tail latch, SR     |<-- VREF (2 pF on chip)
| bitlines high  |   | latch, Q driver           |
+----------------+   +------------+--------------+
                                  | Q[15:0]
```

## Results

The array is drawn (`layout/rf_array.py`) and every whole-circuit bench
simulates its extracted netlist, with the coupling capacitors between
neighbouring lines. The other blocks are still schematics with estimated
wire loads. The single-cell and single-latch benches (hold, write, offset)
use the schematics, as the specification asks. The run named `ci` is
`make test` as `.ci/run` called it on a clean clone of main with an empty
HOME. The other runs are `signoff sim` runs, named by their output folder
under `build/signoff/`.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 2.004 ns | ss, 1.62 V, -40 C | extracted array | ci |
| read_access_stretch (stretch) | at most 3 ns | 2.004 ns | ss, 1.62 V, -40 C | extracted array | ci |
| read_distance | at least 100 mV | 320.2 mV | ss, 1.62 V, -40 C | extracted array | ci |
| latch_offset (design target) | at most 20 mV, one sigma of 40 samples | 19.3 mV (tt 14.9, ss 15.2, ff 15.7, fs 12.4) | sf, 1.62 V, -40 C | schematic latch, the drawn column's load | ci |
| read_margin (goal) | at least 100 mV | 243.0 mV | distance less 4 sigma | extracted array and schematic latch | ci |
| hold_snm | at least 150 mV, mean less 3 sigma | 428.8 mV | sf, 1.62 V | schematic cell | ci |
| write_margin | at least 250 mV, mean less 3 sigma | 342.9 mV | fs, 1.62 V | schematic cell | ci |
| leakage | at most 2 nA a bit | 0.057 nA | ff, 1.98 V, 85 C | extracted array | ci |
| leakage_stretch (stretch) | at most 0.5 nA a bit | 0.057 nA | ff, 1.98 V, 85 C | extracted array | ci |
| leakage_state (project) | storage within 100 mV of its rail | 0.0002 mV | ff, 1.98 V, 85 C | extracted array | ci |
| power | at most 1 mW | 0.971 mW | tt, 1.8 V, 27 C | extracted array | ci |
| function_full | 0 read errors | 0 | tt | extracted array | ci |
| function | 0 read errors | 0 | all five corners | extracted array | ci |
| storage_short (project) | 0 storage errors | 0 | all five corners | extracted array | ci |
| storage_full (project) | 0 storage errors | 0 | tt | extracted array | ci |
| write_release (project) | at least 0 ps from WWL off to a write bitline's release | 196.1 ps (tt 269.9, ss 416.8, sf 366.0, fs 313.2) | ff, 1.98 V, 85 C | extracted array | ci |
| replica_steps (project) | at least 1 ps a code | 10.4 ps | ff, 1.98 V, 85 C | schematic replica | ci |
| rbl_cap (array's configuration) | at most 15 fF | 10.39 fF | ss | extracted array | ci |
| model_swing | at most 15 % | not built | | | pending |
| bist_bench, bist_reset, bist_setup, bist_hold, bist_route | | not built | | | pending |

The mean offsets over the 40 samples are -4.8, -1.5, -13.1, 14.1 and
-14.6 mV at tt, ss, ff, sf and fs, and the kick on the floating RBL peaks at
55 to 101 mV (run ci). The power row has 2.9 % of margin on the extracted
array (0.916 mW on the schematic with its wire estimates before the write
repair). The breakdown by block is below.

The crossings of temperature and supply ran once outside CI, after the
repairs and the layout, as the specification asks. The kit's resistor and
capacitor corners replace only the kit's resistors and capacitors, and the
register file has none, so the passive crossing is one run of the array
extracted with its wire resistance (`parasitics = "rc"`).

| Bench | Condition | Figure | Run |
|---|---|---|---|
| rw_short | ss, 1.62 V, 85 C | 0 errors, access 1.991 ns, release 397.0 ps | release_x_ss85 |
| rw_short | ff, 1.98 V, -40 C | 0 errors, access 0.927 ns, release 192.1 ps | release_x_ffm40 |
| rw_short | ff, 1.62 V, 85 C | 0 errors, access 1.358 ns, release 266.2 ps | cross_rws_ff85lv |
| sense | ss, 1.62 V, 85 C | distance 321.3 mV | cross_ss85 |
| sense | ff, 1.98 V, -40 C | distance 330.6 mV | cross_ffm40 |
| sense | ff, 1.62 V, 85 C | distance 330.4 mV | cross_ff85lv |
| offset | the same three | 14.3, 15.3 and 13.2 mV sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| hold, at 1.62 V | the same three temperatures | 563.4, 508.2 and 503.9 mV, mean less 3 sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| write, at 1.62 V | the same three temperatures | 418.7, 531.4 and 536.6 mV, mean less 3 sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| replica | the same three | steps of 24.4, 8.7 and 13.2 ps or more | cross_ss85, cross_ffm40, cross_ff85lv |
| leakage | the same three | 0.013, 0.015 and 0.042 nA a bit | cross_ss85, cross_ffm40, cross_ff85lv |
| rw_short, array with wire resistance | ss, 1.62 V, -40 C | 0 errors, access 2.005 ns, release 415.2 ps (2.004 ns and 416.8 ps without resistance, release_ss2) | ext_rc_rws_ss |
| sense, array with wire resistance | ss, 1.62 V, -40 C | distance 319.9 mV (319.7 mV without resistance, ext_ss) | ext_rc_ss |

The least CLK high time follows from the write. At ss, 1.62 V, 85 C the
selected write wordline falls through 10% of VDD 3.42 ns after the CLK pin
rises (run release_x_ss85), and it must be off 1 ns before the falling edge,
when the input latches reopen. A read at code 7 has settled Q by 2.07 ns.
The datasheet's least high time is therefore 4.5 ns. rw_short with CLK high
for only 4.5 ns of each cycle (`make timing`) gave 0 read errors and 0
storage errors at ss, 1.62 V, at -40 C and 85 C, with access 2.072 and
2.070 ns at code 7 and 2.004 and 1.991 ns at code 4 (runs in
`build/timing/code7` and `build/timing/code4`). Setup (1.0 ns) and hold
(0.3 ns) are those of rw_short, whose inputs hold each value only from the
setup before to the hold after each edge, at every corner in CI.

## Layout

The 16 x 16 array is drawn by one klayout.db script as the ultra-thin
notchless 8T cell. Every active strip runs straight along the bitlines, one
device wide (0.42 um), and every gate runs along the wordlines. The second
inverter is shifted by one contact pitch, so its gate (Q) lies in line with
the first inverter's output contacts and its output contacts (QB) lie in line
with the first inverter's gate. The local-interconnect straps that join each
output to the opposite gate then run straight along the gate rows. The read
stack has its own strip, which runs unbroken down the column. Bitlines, VDD
and VSS run vertically in metal 1, and WWL and RWL horizontally in metal 2.
Each read bitline has VSS on one side and the RWL contact and VDD on the
other, so no write bitline is its neighbour. Cells mirror across their
shared contact rows and across their edges, where neighbouring columns share
the wordline contacts.

| Figure | Value |
|---|---|
| Cell | 6.455 x 1.770 um, 11.43 um2 |
| Array with its three tap rows | 103.28 x 32.04 um, 0.00331 mm2 |
| Largest distance from a gate to a tap of its own well or strip | 7.17 um |
| Read-bitline capacitance of the array alone, largest column (row rbl_cap, at most 15 fF) | 10.39 fF at ss, 10.14 fF at tt, 9.87 fF at ff (run ci) |
| Read-bitline wiring of column 7, from the extracted netlist | 6.73 fF: 2.80 to VSS, 1.14 to VDD, 1.07 to the 16 RWL, 0.73 to the 16 WWL, 0.83 to the storage nodes, 0.13 to the read stacks' midpoints, 0.018 to RBL8, 0.004 to WBL7 and none to WBLB7 |

Each N-well stripe holds the two pull-ups of its column, so the substrate
between stripes is split into 17 strips. The tap rows at the top, between
rows 7 and 8 and at the bottom carry an N-tap in every stripe and a P-tap
under each of the two VSS lines of every column, so every strip has its own
P-taps. The tap rows also carry the VDD and VSS rails in metal 2.

![One cell](doc/layout_cell.png)

![A corner of the array with the bottom tap row](doc/layout_corner.png)

## Power by block

The power_blocks bench (`make power`) runs the rw_full pattern at tt, 1.8 V,
27 C on a copy of the top level with one supply a block, typed out by
`benches/gen_metered.py`, and averages each supply over the same 31 cycles
as the power row. The figures below are from the extracted array (run
power_ext_tt); the schematic figures before the drawn array and the write
repair are from run power_blocks_tt.

| Block | Energy a cycle, extracted | Power, extracted | Share | Energy a cycle, schematic |
|---|---|---|---|---|
| rf_ctrl: clock tree, input latches, write pulse, replica write wordline | 2.231 pJ | 0.223 mW | 23.0 % | 1.899 pJ |
| rf_decoder, write | 0.439 pJ | 0.044 mW | 4.5 % | 0.392 pJ |
| rf_decoder, read | 0.420 pJ | 0.042 mW | 4.3 % | 0.366 pJ |
| rf_wdrv x16 with the write bitlines | 1.053 pJ | 0.105 mW | 10.8 % | 1.074 pJ |
| rf_array | 0.130 pJ | 0.013 mW | 1.3 % | 0.084 pJ |
| rf_sense x16 with the read-bitline precharge | 4.849 pJ | 0.485 mW | 49.9 % | 4.759 pJ |
| rf_replica | 0.591 pJ | 0.059 mW | 6.1 % | 0.590 pJ |
| Total | 9.713 pJ | 0.971 mW | | 9.163 pJ |

The power row is met with 2.9 % of margin. Half of the energy goes to the
sense columns, most of it to recharge read bitlines that swing about 1.15 V
at the default code where the plan asks for about 0.55 V. The trim's
re-timing against the model, which is not built yet, shortens that swing
and is the first place to save power. The rise in rf_ctrl is the replica
write wordline and the drivers' enable.

## Using it

Two commands serve a fresh machine:

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 VDD=1.8` | draws the array, then runs the whole register file with the extracted array in ngspice with the rw_full pattern (the checkerboard and its inverse written to all 16 rows while another row is read every cycle) at those conditions, and prints read errors, storage errors and power |
| `make test` | runs everything that CI runs: the layout script, the Python tests, the check of generated files, `signoff run` on `signoff/rf_array.toml` and on `signoff/regfile.toml`, then prints the pending list |

Other targets are recorded runs outside CI:

| Command | What it does |
|---|---|
| `make layout extract` | draws the array, signs it off alone (DRC, LVS, extraction, read-bitline capacitance), prints the read bitline's coupling to each neighbouring net, and runs rw_short and sense at ss on the extracted array |
| `make power` | the rw_full pattern at tt with each block's supply metered apart, printing each block's energy a cycle |
| `make timing` | rw_short with CLK high for only `HIGH_PS` (default 4500 ps) of each cycle, at ss, 1.62 V, -40 C and 85 C, at trim codes 7 and 4 |

The project needs `signoff`, the sign-off command installed on this machine,
which judges every row of the specification on the project's benches. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything still failing is on the pending list
(`signoff/pending`). It also needs ngspice, the SKY130 kit under `PDK_ROOT`,
and Python 3 with numpy, scipy, klayout, pytest and matplotlib, which
`.ci/run` installs into a venv from PyPI.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `regfile.spice`, the level above |
| `circuits/gen_array.py` | types out `rf_array.spice` and the storage presets and dumps of the benches |
| `layout/` | `rf_array.py`, which draws the cell and the array, `coupling.py`, which lists a net's coupling in an extracted netlist, and `plot_layout.py`, which writes the layout pictures |
| `benches/` | ngspice decks, one a bench, `gen_pattern.py`, which types out the rw_short and rw_full stimuli, and `gen_metered.py`, which types out the top level with one supply a block for the power breakdown |
| `benches/generated/` | the files that the generators write, each naming its generator in its first line |
| `regfile/measure/` | read errors, storage check and access time (`rw.py`), the write bitlines' release after the wordline (`release.py`), butterfly noise margin (`butterfly.py`) |
| `signoff/` | the two sign-off configurations (`regfile.toml` with the locked table, `rf_array.toml` for the drawn array) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures met so far and the layout pictures |

## Continuous integration

`.ci/run` builds the venv and calls `make test`. On a clean clone of
commit ff0ea2b with an empty HOME it took 47 min 10 s in all, 2,810 s after
the install, with 152 CPU-minutes. The array's configuration took about a
minute (its planted layout fault 4 s), the register file's rows 2,532 s and
its planted fault 228 s. The largest ngspice process held 3.38 GB, and four
ran at a time, the job count that the Makefile takes from the cores and the
memory. The verdicts were SIGNOFF PASS for the array and SIGNOFF OPEN for the
register file, where every row that is built passed and the rows of the
parts not built yet are on the pending list. A second clean-clone run at commit 6d03371, which changed only
comments, tests and the layout script's unused options, took 53 min 18 s
(3,176 s after the install, 173 CPU-minutes) and gave the same figures and
verdicts. On a machine with two cores the
Makefile gives two slots, and the 152 CPU-minutes then come to roughly
80 minutes, an estimate that no run has checked.

The whole register file has 3,881 transistors: the array 2,048, the
controller 366, the replica 369, two decoders of 200, sixteen sense columns
of 33, sixteen write drivers of 10 and 10 decoupling devices on VREF. One
whole-circuit run of the rw_full pattern on the extracted array took
13 min 38 s on one thread (run power_ext_tt), and rw_short at ss took about
13 minutes with the array's capacitance and 58 minutes with its wire
resistance too.
