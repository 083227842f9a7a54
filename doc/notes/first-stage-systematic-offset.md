# Systematic offset from the first-stage load

## Failure

With a 4 um first-stage mirror and the Gm2 input at w=12u l=0.25u, the follower's systematic offset (INN less INP) ran from -3.97 mV at ff_hot to +0.39 mV at ss_cold, and was -1.56 mV at tt. Every millivolt of it is taken from the trim span.

## Cause

N1B sits at the gate voltage of the short Gm2 input, N1A at that of the 1 um mirror diode. The two devices differ in threshold and in inversion level, so their gate voltages drift apart by about 100 mV between ss_cold and ff_hot, and the first stage (gain near 25) turns that into a 4 mV spread of input offset. A Gm2 input of 1 um length tracks the mirror within 1.6 mV, but its gate load on N1B cost 8 degrees of phase margin.

## Fix

The mirror was widened to 5.5 um, which centres the spread. The offset is now -2.24 mV at ff_hot, -0.26 mV at tt and +1.39 mV at ss_cold. The mirror pole stays at 314 MHz at tt, because the DAC load and the input-pair drain dominate the node.

## Run

Follower operating-point deck at all five corners, offset read as INN less INP.
