# Gain margin of the replica followers

## Failure

The loop gain of each flipped follower in the replica, broken at the gates of its loads, showed
a phase margin of 72 to 77 degrees but a gain margin of only 3.8 to 4.5 dB at ss_cold and ff_cold
(6.3 to 6.7 dB at tt), from a peak of the loop gain near 150 MHz.

## Cause

ZA and ZB carried only the load gates, 0.1 to 0.25 pF, so each loop crossed 0 dB at 19 to 27 MHz,
close to the poles of DA and X and the coupling between the two followers through XMnc.

## Fix

A 0.5 pF cap_cmim from ZA and from ZB to VSS brings the crossings to 2.5 to 10.6 MHz. The least
margins over the five corners are now 84.7 degrees and 14.8 dB. The follower of VREF in the same
block keeps 58 degrees and 9.3 dB at ff_cold. The reference settles within 1.4 to 2.1 us of EN at
every corner, and VBD approaches its final value from above without ringing.

## Run

A loop-gain deck of the three loops of the DAC reference (double injection at the break, one loop
at a time, the other loops closed) at all five corners, before and after the caps, and bench
`dacref` at all five corners. The loop-gain deck breaks nets inside the bias tree, so it was a
scratch copy of the block and is not committed.
