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

Every figure below comes from the schematic with estimated wire loads; no
block is drawn yet, so no figure is from an extracted layout. Each names the
sign-off run that made it (`signoff run signoff/regfile.toml`, folder
`build/signoff/regfile`) or the `signoff sim` run, with its output folder.

RESULTS_TABLE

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

`.ci/run` builds the venv and calls `make test`. CI_TIME
