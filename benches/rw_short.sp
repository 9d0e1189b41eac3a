rw_short: whole register file, checkerboard and inverse over 10 cycles with two write-through reads
.include harness.spice
.include generated/rw_short.stim.spice
.include rw_common.spice
