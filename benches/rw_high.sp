rw_high: rw_short with a shorter CLK high time, from the stimulus that make timing writes
.include harness.spice
.include ../build/timing/rw_short.stim.spice
.include rw_common.spice
