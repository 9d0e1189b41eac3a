rw_short: whole register file, checkerboard and inverse over 8 cycles
.include harness.spice
.include generated/rw_short.stim.spice
.include rw_common.spice
