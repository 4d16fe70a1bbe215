- The first run of `make crossings` (on the sources that became commit c40db05, before
  the divider bench got KLU) stopped at ss_bcs: the divider bench's
  operating point failed (Sparse 1.3 found the two 166-unit rhigh strings' matrix
  singular at ss MOS, best-case rhigh, -40 C), and ngspice's pseudo-transient fallback
  ran for over 10 minutes until the run was stopped (exit code -15). Every other bench of
  ss_hot, ff_cold, ff_low, ss_high and ss_bcs, and the ramps of the first four, had met
  their rows in that run. The divider itself was sound: alone, with the same models and
  temperature, its op gave the tap at once. The bench now solves with KLU (0.6 s at
  ss_bcs), and ss_bcs and ff_wcs were run again with it; the tables below for those two
  corners are from that second run.
