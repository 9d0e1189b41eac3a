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
+---+-------+-----------+----------+------+--------+            |
    | WCLK  | WAL       | DL       | RCLK | RAL         PRE_N   |
+---v-------v---+       |      +---v------v----+                |
| rf_decoder    |       |      | rf_decoder    |   +------------v---+
| (write)       |       |      | (read)        |   | rf_replica     |
+------+--------+       |      +------+--------+   | replica row,   |
       | WWL[15:0]      |             | RWL[15:0]  | 3-bit TG load, |
+------v----------------+-------------v-------+    | SAE driver     |
| rf_array   16 x 16 rf_bitcell (8T)          |    +-------+--------+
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

Every figure below comes from the schematic with estimated wire loads. No
block is drawn yet, so no figure is from an extracted layout. The run named
`ci` is `signoff run signoff/regfile.toml -j 4` as `.ci/run` called it on a
clean clone of main with an empty HOME. The other runs are `signoff sim`
runs, named by their output folder under `build/signoff/`.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 2.001 ns | ss, 1.62 V, -40 C | schematic | ci |
| read_access_stretch (stretch) | at most 3 ns | 2.001 ns | ss, 1.62 V, -40 C | schematic | ci |
| read_distance | at least 100 mV | 319.5 mV | ss, 1.62 V, -40 C | schematic | ci |
| latch_offset (design target) | at most 20 mV, one sigma of 40 samples | 17.3 mV | sf, 1.62 V, -40 C | schematic | ci |
| read_margin (goal) | at least 100 mV | 250.5 mV | distance less 4 sigma | schematic | ci |
| hold_snm | at least 150 mV, mean less 3 sigma | 428.8 mV | sf, 1.62 V | schematic | ci |
| write_margin | at least 250 mV, mean less 3 sigma | 342.9 mV | fs, 1.62 V | schematic | ci |
| leakage | at most 2 nA a bit | 0.056 nA | ff, 1.98 V, 85 C | schematic | ci |
| leakage_stretch (stretch) | at most 0.5 nA a bit | 0.056 nA | ff, 1.98 V, 85 C | schematic | ci |
| leakage_state (project) | storage within 100 mV of its rail | 0.0002 mV | ff, 1.98 V, 85 C | schematic | ci |
| power | at most 1 mW | 0.916 mW | tt, 1.8 V, 27 C | schematic | ci |
| function_full | 0 read errors | 0 | tt | schematic | ci |
| function | 0 read errors | 0 | all five corners | schematic | ci |
| storage_short (project) | 0 storage errors | 0 | all five corners | schematic | ci |
| storage_full (project) | 0 storage errors | 0 | tt | schematic | ci |
| replica_steps (project) | at least 1 ps a code | 10.4 ps | ff, 1.98 V, 85 C | schematic | ci |
| model_swing | at most 15 % | not built | | | pending |
| bist_bench, bist_reset, bist_setup, bist_hold, bist_route | | not built | | | pending |

The power row has 8 % of margin left. It was 0.78 mW with the first sense
latch, 0.87 mW with the larger input pair and 0.92 mW with the wider
second-stage tail, each from the rw_full run at tt.

The crossings of temperature and supply run once outside CI, as the
specification asks. The passive corners crossed against the transistor
corners have not run yet.

| Bench | Condition | Figure | Run |
|---|---|---|---|
| rw_short | ss, 1.62 V, 85 C | 0 errors, access 1.988 ns | x_ss85 |
| rw_short | ff, 1.98 V, -40 C | 0 errors, access 0.924 ns | x_ffm40 |
| sense | ss, 1.62 V, 85 C | distance 321.9 mV | x_ss85 |
| sense | ff, 1.98 V, -40 C | distance 330.4 mV | x_ffm40 |
| offset | ss, 1.62 V, 85 C | 11.6 mV sigma | off_x1b |
| offset | ff, 1.98 V, -40 C | 12.3 mV sigma | off_x2b |
| replica | ss, 1.62 V, 85 C | steps of 24.4 ps or more, SAE 1.09 ns after CLK at code 4 | rep_x85 |
| rw_short | ff, 1.62 V, 85 C | 0 errors, access 1.354 ns | x_ff85lv |
| sense | ff, 1.62 V, 85 C | distance 330.3 mV | x_ff85lv |
| replica | ff, 1.62 V, 85 C | steps of 13.2 ps or more | rep_x85 |
| offset | ff, 1.62 V, 85 C | 10.4 mV sigma | off_x3 |

The whole register file has 3,837 transistors: the array 2,048, the
controller 322, the replica 369, two decoders of 200, sixteen sense columns
of 33, sixteen write drivers of 10 and 10 decoupling devices on VREF. One
whole-circuit run of the rw_full pattern (`make sim` at tt) took 10 min 57 s
and 3.36 GB of memory on one thread.

## Using it

Two commands serve a fresh machine:

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 VDD=1.8` | runs the whole register file in ngspice with the rw_full pattern (the checkerboard and its inverse written to all 16 rows while another row is read every cycle) at those conditions, and prints read errors, storage errors and power |
| `make test` | runs everything that CI runs: the Python tests, the check of generated files, `signoff run signoff/regfile.toml -j 4`, then prints the pending list |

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
| `benches/` | ngspice decks, one a bench, and `gen_pattern.py`, which types out the rw_short and rw_full stimuli |
| `regfile/measure/` | read errors, storage check and access time (`rw.py`), butterfly noise margin (`butterfly.py`) |
| `signoff/` | the sign-off configuration, the locked table and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failures met so far |

## Continuous integration

`.ci/run` builds the venv and calls `make test`. On a clean clone of
commit 7a3d657 with an empty HOME it took 29 min 1 s in all, of which the
sign-off run's rows took 1,591 s and its planted fault 128 s, with at most
3.36 GB in one ngspice process and four at a time. Its verdict was SIGNOFF
OPEN: every row that is built passed, and the rows of the parts not built
yet are on the pending list. Earlier clean-clone runs of the same circuits
took between 27 min 46 s and 35 min 37 s and gave the same figures to the
precision of the table.
