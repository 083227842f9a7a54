# Phase margin at a second 0 dB crossing

## Failure

Once the loop-gain measurement looked at every 0 dB crossing, the ringing loop at 22 pF (ff_cold, extracted core) reported a phase margin of -156.85 degrees at its third crossing (162 MHz), although the loop passes that crossing 23 degrees from the positive real axis and far from -1.

## Cause

The margin was taken as 180 degrees plus the phase unwrapped from DC. Past the first crossing the unwrapped phase has gone beyond -360 degrees, and 180 plus it no longer measures the distance from -1.

## Fix

The first crossing keeps 180 degrees plus the unwrapped phase, whose sign tells whether the loop has passed -1. Every later crossing reports the angle between the loop gain and -1, from 0 to 180 degrees. The same record now gives 56.9, 9.2 and 156.9 degrees at its three crossings, and 9.2 degrees as the least margin. The count of 0 dB crossings is a figure of its own, so a second crossing fails its row whatever its margin.

## Run

`tools/measure.py loopgain` on the loop-gain record of ff_cold at 22 pF, and `tests/test_measure.py`, whose resonance case has crossings at 10.05, 133.5 and 141.9 MHz with margins of 89.9, 58.9 and 54.3 degrees.
