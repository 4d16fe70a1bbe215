# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design
now carries. Block entries came from the block benches named in each heading.

## Comparator (bench compdelay)

- **Dead comparator, 0.1 nA.** The input pair was written with gate and source swapped
  (the kit's order is d g s b). Fixed by correcting the pin order.
- **Bench voided by the sign-off command.** An `if` line read a measure that had failed.
  Each measure is now guarded by max/min measures of good that can't fail, and the
  dependent measure runs inside the `if`.

## Release timer (bench timer)

- **Runt reset after a 20 ns run pulse.** The first reset-request latch cleared as soon as
  the capacitor read empty while the slow Schmitt output still read full, so done went high
  for about 200 ns. The latch now clears only on NOT(empty AND full_n).
- **Second runt.** done read the slow Schmitt node at another threshold than the latch. Two
  inverters now square the Schmitt output (full, full_n) and both the latch and done use it.
- **Current after release.** The RC charge never quite finishes, and the empty sense and the
  Schmitt conducted through the whole charge (2.5 uA mean, 0.2 uA left at 3.3 V). Fixed by a
  top-up pMOS after done, an empty sense gated by the request, and the Schmitt's bottom and
  feedback nMOS at L = 60 um.
- **Spurious resets after a glitch.** The falling capacitor pushed the Schmitt output to
  -0.77 V through the long gates, and with long time steps the request latch flipped in one
  step (a doubled 38 us delay, and 0.45 us releases). A preset pMOS now holds the Schmitt
  output at VDD while the request is high, and the Schmitt's top devices are at L = 2 um.
- **Timestep too small at every release.** The 55 mOhm series resistor inside cap_cmim with
  the default abstol. The timer bench runs with abstol = 1e-10 and a 10 ns maximum step.
- **Delay off target twice.** 22 to 23.5 us at first, 18 us after the Schmitt changes.
  The rppd's bends were retuned (b = 72).

## Benches in general

- **Bench refused at corner lists.** The timer and divider decks never used {vdd}, so the
  sign-off command could not tell them apart by corner. Each now has a phase at {vdd}.
