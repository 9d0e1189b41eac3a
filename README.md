# welkin-regfile

welkin-regfile is a 16-word by 16-bit register file with one write port and
one single-ended read port, for the channel filter of a low-power radio
baseband. The modem rewrites filter taps through the write port while the
filter reads them through the read port, both on one 100 MHz clock. Every
block is a hand-written SPICE subcircuit of SKY130 1.8 V transistors, built
around an 8T cell (6T storage and a two-transistor read stack) whose read
bitline is sensed single-ended against a reference from the bench. A replica
bitline with a 3-bit switched load fires the sense enable, a Python model
predicts the read margin and the bit-error rate against that trim code, and
a March C- controller in SystemVerilog tests the array over both ports in
production. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK WE RE WA[3:0] RA[3:0] D[15:0]   TM RST_N                 TRIM[2:0]
  |  |  |     |       |       |       |   |                        |
+-v--v--v-----v-------v-------v-------v---v--+                     |
| rf_bist  TM synchroniser, kit clock gate,  |--> BIST_DONE,       |
|          March C-, functional input mux    |    BIST_FAIL,       |
+---+----------------------------------------+    BIST_ADDR[3:0]   |
    | the pins while TM is low, the BIST's operations while high   |
+---v----------------------------------------------+               |
| rf_ctrl  clock stages, input latches, precharge, |               |
|          gated read clock, self-timed write pulse|               |
|          replica write wordline for WEN          |               |
+---+-------+---------+----+-------+------+--------+               |
    | WCLK  | WAL     |WEN | DL    | RCLK | RAL          PRE_N     |
+---v-------v---+     |    |   +---v------+--------+  +------------v---+
| rf_decoder    |     |    |   | rf_decoder (read) |<-| rf_replica     |
| (write)       |     |    |   | on RCLKW, which   |  | replica row,   |
+------+--------+     |    |   | SAE cuts          |  | 3-bit TG load, |
       | WWL[15:0]    |    |   +------+------------+  | SAE, RCLKW     |
+------v--------------+----+----------v-------+       +-------+--------+
| rf_array   16 x 16 rf_bitcell (8T), drawn   |               | SAE
+------+----------------------+---------------+               |
       | WBL, WBLB [15:0]     | RBL[15:0]                     |
+------+---------+   +--------v------------------+            |
| rf_wdrv x16    |   | rf_sense x16: precharge,  |<-----------+
| parks both     |   | double-tail latch, SR     |<-- VREF (2 pF on chip)
| bitlines high  |   | latch, Q driver           |
+----------------+   +------------+--------------+
                                  | Q[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock of both ports, 100 MHz |
| WE, WA[3:0], D[15:0] | in | write enable, address and data, sampled at the rising edge (setup 1.0 ns, hold 0.3 ns) |
| RE, RA[3:0] | in | read enable and address, sampled at the rising edge. With RE low Q holds. |
| Q[15:0] | out | read data, held until the next read |
| TRIM[2:0] | in | sense-enable delay code, static, 0 fastest. Tie it to 4 when nothing is programmed. |
| VREF | in | sense reference, VDD - 0.30 V nominal |
| TM | in | test mode. Rising, it starts the BIST once. Low, the pins above reach the register file. |
| RST_N | in | BIST reset, active low, asynchronous |
| BIST_DONE, BIST_FAIL, BIST_ADDR[3:0] | out | BIST done, a read differed, and the first failing address, held until RST_N |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read of the row that is written in the same cycle returns undefined data.
The least CLK high time is 4.5 ns.

## Results

The array is drawn (`layout/rf_array.py`) and every whole-circuit bench
simulates its extracted netlist, with the coupling capacitors between
neighbouring lines, as does the model's read path. The other blocks are
schematics with estimated wire loads. The single-cell and single-latch benches (hold, write, offset)
use the schematics, as the specification asks. The run named `ci` is
`make test` as `.ci/run` called it on a clean clone of main with an empty
HOME. The other runs are `signoff sim` runs, named by their output folder
under `build/signoff/`.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 2.041 ns | ss, 1.62 V, -40 C | extracted array | ci |
| read_access_stretch (stretch) | at most 3 ns | 2.041 ns | ss, 1.62 V, -40 C | extracted array | ci |
| read_distance | at least 100 mV | 185.6 mV | fs, 1.62 V, 85 C | extracted array | ci |
| latch_offset (design target) | at most 20 mV, one sigma of 40 samples | 19.35 mV | sf, 1.62 V, -40 C | schematic latch, the drawn column's load | ci |
| read_margin (goal) | at least 100 mV | 108.2 mV | the worst distance (fs) less 4 times the worst sigma (sf) | extracted array and schematic latch | ci |
| hold_snm | at least 150 mV, mean less 3 sigma | 428.8 mV | sf, 1.62 V | schematic cell | ci |
| write_margin | at least 250 mV, mean less 3 sigma | 342.9 mV | fs, 1.62 V | schematic cell | ci |
| leakage | at most 2 nA a bit | 0.057 nA a bit | ff, 1.98 V, 85 C | extracted array | ci |
| leakage_stretch (stretch) | at most 0.5 nA a bit | 0.057 nA a bit | ff, 1.98 V, 85 C | extracted array | ci |
| power | at most 1 mW | 0.950 mW | tt, 1.8 V, 27 C | extracted array | ci |
| function_full | 0 read errors | 0 errors | tt | extracted array | ci |
| function | 0 read errors | 0 errors | all five corners | extracted array | ci |
| model_swing | at most 15 % | 7.97 % | ss, 1.62 V, -40 C | model against the extracted column | ci |
| bist_bench | 0 failures | 0 failures | logic | RTL | ci |
| bist_reset | 0 unknown outputs | 0 unknown outputs | logic | RTL | ci |
| bist_setup | at least 0 ns, slow corner, 5 % derate | 3.082 ns | ss, 100 C, 1.60 V Liberty | routed block | ci |
| bist_hold | at least 0 ns, fast corner, 5 % derate | 0.072 ns | ff, -40 C, 1.95 V Liberty | routed block | ci |
| bist_route | 0 violations | 0 violations | | routed block | ci |
| storage_short (project) | 0 storage errors | 0 errors | all five corners | extracted array | ci |
| storage_full (project) | 0 storage errors | 0 errors | tt | extracted array | ci |
| write_release (project) | at least 0 ps from WWL off to a write bitline's release | 196.1 ps | ff, 1.98 V, 85 C | extracted array | ci |
| replica_steps (project) | at least 1 ps a code | 6.9 ps | ff, 1.98 V, 85 C | schematic replica | ci |
| leakage_state (project) | storage within 100 mV of its rail | 0.00025 mV | ff, 1.98 V, 85 C | extracted array | ci |
| trim_range (project) | a code with its guard step within 0 to 7 | code 4 | fs, 1.62 V, 85 C | model on the extracted column | ci |
| bist_power (project) | at most 0.05 mW | 0.046 mW | tt Liberty | routed block | ci |
| ip_power_mw (goal) | at most 1.0 mW | 0.996 mW | power plus bist_power | extracted array and routed block | ci |
| rbl_cap (array's configuration) | at most 15 fF | 10.39 fF | ss | extracted array | ci |

The mean offsets over the 40 samples are -4.9, -1.6, -13.3, 14.1, -14.7 mV at tt, ss, ff, sf
and fs, and the kick on the floating RBL peaks at 55 to 101 mV (run ci). The
plan's budgets for the kick (20 mV) and the mean offset (10 mV) are missed,
which the pending list keeps with its three recorded attempts. The model
quotes the distance less the mean offset's magnitude less 4 sigma too.

The crossings of temperature and supply ran once outside CI, as the
specification asks: first after the repairs and the layout, and again for
the blocks that the replica's re-timing changed (the replica and the read
path that the model simulates, with the whole register file at ss hot). The
model's three ran a third time after its bench began to time the wordline's
edge against its own peak and to read the precharge at the wordline's 10 %
point (runs x9). The
kit's resistor and capacitor corners replace only the kit's resistors and
capacitors, and the register file has none, so the passive crossing is one
run of the array extracted with its wire resistance (`parasitics = "rc"`),
which ran before the re-timing.

| Bench | Condition | Figure | Run |
|---|---|---|---|
| rw_short | ss, 1.62 V, 85 C | 0 errors, access 2.032 ns, release 397.0 ps | access_ss |
| rw_short | ff, 1.98 V, -40 C | 0 errors, access 0.957 ns, release 192.1 ps | x7_rws_ffm40 |
| rw_short | ff, 1.62 V, 85 C | 0 errors, access 1.402 ns, release 266.3 ps | x7_rws_ff85lv |
| model (read path, extracted column) | ss, 1.62 V, 85 C | swing error 5.14 %, margin 23.2 mV at code 0 and 215.9 mV at code 4, code 3 programmed | x9_ss85 |
| model (read path, extracted column) | ff, 1.98 V, -40 C | swing error 5.56 %, margin 177.5 mV at code 0 and 283.6 mV at code 4, code 1 programmed | x9_ffm40 |
| model (read path, extracted column) | ff, 1.62 V, 85 C | swing error 5.23 %, margin 70.7 mV at code 0 and 253.5 mV at code 4, code 2 programmed | x9_ff85lv |
| replica | the same three | steps of 15.8, 5.8 and 8.9 ps or more | x7_ss85, x7_ffm40, x7_ff85lv |
| sense, before the re-timing | the same three | distance 321.3, 330.6 and 330.4 mV | cross_ss85, cross_ffm40, cross_ff85lv |
| offset | the same three | 14.3, 15.3 and 13.2 mV sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| hold, at 1.62 V | the same three temperatures | 563.4, 508.2 and 503.9 mV, mean less 3 sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| write, at 1.62 V | the same three temperatures | 418.7, 531.4 and 536.6 mV, mean less 3 sigma | cross_ss85, cross_ffm40, cross_ff85lv |
| leakage | the same three | 0.013, 0.015 and 0.042 nA a bit | cross_ss85, cross_ffm40, cross_ff85lv |
| rw_short, array with wire resistance, before the re-timing | ss, 1.62 V, -40 C | 0 errors, access 2.005 ns, release 415.2 ps (2.004 ns and 416.8 ps without resistance, release_ss2) | ext_rc_rws_ss |
| sense, array with wire resistance, before the re-timing | ss, 1.62 V, -40 C | distance 319.9 mV (319.7 mV without resistance, ext_ss) | ext_rc_ss |

The least CLK high time follows from the write. At ss, 1.62 V, 85 C the
selected write wordline falls through 10% of VDD 3.42 ns after the CLK pin
rises (run release_x_ss85), and it must be off 1 ns before the falling edge,
when the input latches reopen. A read at code 7 has settled Q by 2.09 ns.
The datasheet's least high time is therefore 4.5 ns. rw_short with CLK high
for only 4.5 ns of each cycle (`make timing`) gave 0 read errors and 0
storage errors at ss, 1.62 V, at -40 C and 85 C, with access 2.085 and
2.085 ns at code 7 and 2.041 and 2.032 ns at code 4 (runs in
`build/timing/code7` and `build/timing/code4`). Setup (1.0 ns) and hold
(0.3 ns) are those of rw_short, whose inputs hold each value only from the
setup before to the hold after each edge, at every corner in CI.

## Read margin, model and trim

The model (`regfile/model/`) predicts the read margin and the bit-error
rate for every trim code at each corner from block simulations of the read
path at that corner, which its own bench runs in CI: the replica's delay
against code (fitted as a line), the cell's read current against bitline
and wordline voltage, the extracted critical column's capacitance with its
latch input, the wordline's edge, the latch offset from each device's
threshold shifted by its mismatch sigma, and the latch's input noise from
`.noise`, which is an estimate since the latch is clocked. Its bitline swing
at code 4 is compared with the extracted column's transient (row
model_swing). The read path is the controller, the read decoder, the
replica and two copies of column 15 cut from the extracted array, with
their sense columns and the other fourteen latches on SAE, so eight codes
take about two and a half minutes.

The figures below are from the model's bench at the five corners (run
model7, extracted column). The margin is the specification's (the smaller
distance less 4 sigma of offset), the second figure takes the mean offset's
magnitude off too, and the bit-error rate is the array's mean over its
256 bits at code 4, with the cell's read-current mismatch in it.

| Corner | Swing error | Margin at codes 0 to 7 (mV) | Margin less mean at code 4 | Offset mean, sigma | Noise (estimate) | Bit-error rate at code 4 | Code programmed |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 7.97 % | 57, 106, 154, 203, 251, 275, 275, 275 | 250 mV | 0.5, 13.0 mV | 0.93 mV | 1e-8 | 2 |
| tt, 1.8 V, 27 C | 5.57 % | 106, 160, 213, 266, 284, 284, 284, 284 | 279 mV | -4.8, 13.1 mV | 1.09 mV | 7.5e-18 | 1 |
| ff, 1.98 V, 85 C | 4.54 % | 153, 211, 268, 287, 287, 287, 287, 287 | 275 mV | -12.8, 14.1 mV | 1.25 mV | 8.5e-33 | 1 |
| sf, 1.62 V, -40 C | 7.55 % | 109, 175, 241, 263, 263, 263, 263, 263 | 249 mV | 13.7, 15.8 mV | 0.88 mV | 2.4e-18 | 1 |
| fs, 1.62 V, 85 C | 5.13 % | -7, 42, 91, 139, 187, 235, 282, 290 | 172 mV | -14.7, 11.3 mV | 1.43 mV | 1.6e-6 | 4 |

At ss the margin rises by about 48 mV a code over the lowest codes and code 0
falls below the specification's 100 mV, so the scan has a boundary to find.
At fs, the hot corner with slow PMOS, codes 0 to 2 fail and code 4 is the
guard step. Above the codes where the stored 0's distance passes the stored
1's, the margin stops rising. The bit-error rate at fs is set by the cell's
read current, whose relative sigma is 8.3 % there (the kit's minimum NMOS
mismatch by about 55 mV in threshold), which spreads the swing of a bitline
reading 0 by about 47 mV. The model's offset sigma lies 9 to 18 % below the
offset row's, which takes 40 mismatch samples on the schematic latch.

`make trimscan` takes the fastest code with at least 100 mV of read margin
in every column and adds one guard step. The row trim_range requires such a
code within 0 to 7 at every corner, and the codes above are the ones that it
programs at each corner's own supply. At 1.62 V, where the scan steps the
code, it programs code 2 at ss, tt and ff, code 1 at sf and code 4 at fs
(runs model7 for ss, sf and fs, whose corners sit at 1.62 V already,
`make trimscan CORNER=tt` in `build/trimscan/tt` for tt at 27 C, and
x9_ff85lv for ff at 85 C).

## BIST

`rtl/rf_bist.sv` runs March C- once when the synchronised TM rises: w0, up
r0 w1, up r1 w0, down r0 w1, down r1 w0 and r0, first with 0x0000 and 0xFFFF
and then with 0x5555 and 0xAAAA. It issues one operation a cycle, a read on
the read port or a write on the write port, and checks each read's Q at the
next rising edge, so no cycle reads the row that it writes. It holds
BIST_DONE, BIST_FAIL and the first failing address until RST_N. Its
registers run on the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), which
opens only while the synchronised TM is high, and while TM is low a
functional mux passes the pins to the register file.

| Check | Result | Run |
|---|---|---|
| RTL bench, 14 cases: clean, stuck-at 0 and 1, two transition faults, column and row coupling (idempotent and inverting), two decoder faults, AND and wired-OR column shorts, TM dropped mid-run | 0 failures, each fault with its expected first address | `tb/run_rtl.sh` (row bist_bench) |
| Reset test in Icarus, TM low and high | 0 unknown outputs | `tb/run_reset.sh` (row bist_reset) |
| Stock OpenROAD flow, sky130hd, 100 MHz, slow and fast corners, 5 % derate | setup slack 3.082 ns, hold slack 0.072 ns, 0 route violations | `flow/run.sh` (rows bist_setup, bist_hold, bist_route) |
| Power in normal use (TM low, D toggling every cycle), typical | 0.046 mW of the block's own, 0.056 mW with the switching of the register file's pins | `flow/run.sh` |
| March C- on the transistor register file with the extracted array at TRIM=3, tt | BIST_DONE high, BIST_FAIL low, no failing address, 160 operations in each half, 63 min 15 s with the two halves side by side | `make bist TRIM=3` (run trim3) |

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
as the power row. The figures below are from the extracted array with the
re-timed replica and the read wordlines cut at SAE (run `power`, from
`make power`). The earlier figures, before the re-timing, are from run
power_ext_tt.

| Block | Energy a cycle | Power | Share | Before the re-timing |
|---|---|---|---|---|
| rf_ctrl: clock tree, input latches, write pulse, replica write wordline | 2.093 pJ | 0.209 mW | 22.0 % | 2.231 pJ |
| rf_decoder, write | 0.438 pJ | 0.044 mW | 4.6 % | 0.439 pJ |
| rf_decoder, read | 0.422 pJ | 0.042 mW | 4.4 % | 0.420 pJ |
| rf_wdrv x16 with the write bitlines | 1.050 pJ | 0.105 mW | 11.1 % | 1.053 pJ |
| rf_array | 0.128 pJ | 0.013 mW | 1.3 % | 0.130 pJ |
| rf_sense x16 with the read-bitline precharge | 4.586 pJ | 0.459 mW | 48.3 % | 4.849 pJ |
| rf_replica with the read wordline clock | 0.785 pJ | 0.078 mW | 8.3 % | 0.591 pJ |
| Total | 9.501 pJ | 0.950 mW | | 9.713 pJ |

A bitline reading 0 now stops at 0.07 to 0.33 V at every corner but sf,
where it still reaches VSS,
since SAE cuts the read wordlines 240 to 410 ps after it fires (read path
at code 4, run model7), which saves 0.26 pJ in the sense columns. The read wordline
clock's new stage sits in the replica, which also discharges seven cells
and larger trim units, and rf_ctrl no longer drives the decoder's clock
line. The routed BIST adds 0.046 mW of its own in normal use (TM low, D
toggling every cycle, `flow/run.sh`), so the IP takes 0.996 mW, within the
specification's 1.0 mW by 0.4 %. A project row holds the BIST to 0.05 mW
and a goal holds the sum to 1.0 mW.

## Using it

Two commands serve a fresh machine:

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 VDD=1.8` | draws the array, then runs the whole register file with the extracted array in ngspice with the rw_full pattern (the checkerboard and its inverse written to all 16 rows while another row is read every cycle) at those conditions, and prints read errors, storage errors and power |
| `make test` | runs everything that CI runs: the layout script, the Python tests, the check of generated files, `signoff run` on `signoff/rf_array.toml` and on `signoff/regfile.toml`, then prints the pending list |

Other targets are recorded runs outside CI:

| Command | What it does |
|---|---|
| `make model` | the model's bench at the five corners: for each, the read margin and the bit-error rate against the eight trim codes, the 256-bit error scan worst first, and the model's latch offset beside the offset row's |
| `make trimscan CORNER=ss` | steps TRIM at 1.62 V on the read path with the extracted critical column, takes the fastest code whose read margin is at least the specification's 100 mV, adds one guard step and prints the code to program |
| `make decision` | the VREF shift at which a read of the critical column flips, for a stored 0 and a stored 1, at code 4, at tt and ss |
| `make bist TRIM=3` | the production test mode: the BIST's RTL in ngspice's d_cosim (Icarus) runs March C- on the whole register file with the extracted array, printing each element and address as it goes and at the end done, fail and the first failing address. The two data backgrounds run side by side, about an hour (63 min in run trim3). |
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
| `benches/` | ngspice decks, one a bench, the read-path harness of the model in `benches/model/`, `gen_pattern.py`, which types out the rw_short and rw_full stimuli, and `gen_metered.py`, which types out the top level with one supply a block for the power breakdown |
| `benches/generated/` | the files that the generators write, each naming its generator in its first line |
| `regfile/measure/` | read errors, storage check and access time (`rw.py`), the write bitlines' release after the wordline (`release.py`), butterfly noise margin (`butterfly.py`) |
| `regfile/model/` | the read-margin model: its bench (`bench.py`), the block simulations (`simulate.py`), the column cut from the extracted array (`column.py`), the fit data (`fits.py`), the equations (`equations.py`), its tables (`report.py`), the decision margin (`decision.py`) and the offset comparison (`agreement.py`) |
| `regfile/plots.py` | the datasheet's curves, each from one named run |
| `rtl/` | `rf_bist.sv`, the March C- controller with the functional input mux, and `welkin_regfile.sv`, the IP's top level with the register file as a black box |
| `tb/` | the BIST's Icarus bench with its model of the register file and its fault cases (`run_rtl.sh`), the reset test (`run_reset.sh`), and the co-simulation wrapper for `make bist` |
| `flow/` | the BIST through the stock OpenROAD flow: `config.mk`, the SDC, `run.sh`, which prints the slacks, the route violations and the power in normal use, and `image.py`, which writes `doc/bist_routed.png` |
| `signoff/` | the two sign-off configurations (`regfile.toml` with the locked table, `rf_array.toml` for the drawn array) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves, the design review table, the design failures met so far and the layout pictures |

## Continuous integration

`.ci/run` builds the venv and calls `make test`. On a clean clone of commit
2a928da with an empty HOME it took 57 min 17 s in all, 3,419 s after the
install, with 192 CPU-minutes (user and system time of all its processes).
The array's configuration took about a minute, the register file's 21 rows
1,995 s and its three planted faults 1,368 s. The largest process, a
whole-circuit ngspice run, held 3,423,512 kB, and five ran at a time, the
job count that the Makefile takes from the cores and the memory (8 cores and
23.5 GB here). The verdicts were SIGNOFF PASS for the array and for the
register file, and the pending list holds the one row, kickback, that three
recorded attempts showed out of reach. The same figures and verdicts came
from the clean-clone run of 72ee8d6, before the model's bound on an early
SAE, which took 49 min 44 s and 165 CPU-minutes on an earlier machine with
the same cores and memory. Two earlier clean-clone runs of that commit's
parents failed on the planted model fault, as Design failures (The model
bench broke on its own planted fault) records.

The times of the run folders show that the sign-off ran each planted
fault's benches one after another. The five corners of the model under the
wordline-driver fault took about 22 minutes in a row, and the write bench's
200 samples under the wide pull-up about 18 minutes beside them. The rows'
runs add up to about 146 minutes of simulation. On a machine with two cores
the Makefile gives two slots, so the rows would take about 75 minutes and
the faults about 25, and CI would come to roughly 100 minutes. That is an
estimate from this run's folders, and no run on two cores has checked it.

The whole register file has 3,905 transistors: the array 2,048, the
controller 366, the replica 393, two decoders of 200, sixteen sense columns
of 33, sixteen write drivers of 10 and 10 decoupling devices on VREF. One
whole-circuit run of the rw_full pattern on the extracted array took
13 min 38 s on one thread (run power_ext_tt), and rw_short at ss took about
13 minutes with the array's capacitance and 58 minutes with its wire
resistance too.
