# Amplifier targets still missed

## Failure

Two working targets of the amplifier are missed on the schematic, although every row of the
specification is met at every corner.

- The first-stage mirror pole, with 30 fF of DAC load on N1A, is 383 MHz at ff_cold and 271 MHz at
  ff_hot, 3% and 7% below ten times the bandwidth at those corners.
- In calibration OUT tops out near 1.05 V at 1.32 V supply, against VDD - 0.15 V = 1.17 V.

## Cause

The mirror is a 5.5 um2 NMOS pair on a 1 um channel, chosen for matching, and the fast corners raise
the bandwidth more than the mirror's own pole. The swing is cut by the INN device of the Gmf1 pair,
whose drain is OUT. It conducts in reverse once OUT rises above its tail node.

## Fix

None yet. The phase margin stays at 58.95 degrees and the gain margin at 9.26 dB at ff_cold in the
first whole CI run, and the detector threshold (at most 0.61 V) lies well inside the swing, so the
search still reads every trial. Both targets are to be revisited with the layout, whose wiring
adds to the mirror load.

## Run

Mirror-pole and swing decks of the amplifier at every corner outside CI, and the loopgain and
calibration benches in the first whole CI run (`doc/runs.rst`).
