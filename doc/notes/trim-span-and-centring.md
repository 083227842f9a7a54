# Trim span after the wider tails

## Failure

With the 52 uA first-stage tails and the DAC divider still at ten to one, the correction from the start code to code 63 was 7.76 mV at ss_cold, below the 8 mV of the project's row. The follower's systematic offset ran from +1.20 mV at ss_cold to -2.83 mV at ff_hot, so the nominal search landed on code 36 at ss_cold and code 26 at ff_hot, a midpoint of 30.8 instead of 31.5.

## Cause

The span is the DAC current over the first-stage transconductance. The tails rose by 25 % while the DAC unit stayed a tenth of one tail finger over sixteen, so the span fell by the rise in Gm1. The extra tail current also raised the first-stage mirror's current density and moved N1A against N1B.

## Fix

The divider in the bias tree is now eight fingers against one (XMnd and XMcd w=16u ng=8), so the DAC unit follows the tail as before (about 81 nA at tt). The stage-1 mirror was widened from 5.5 to 6 um, which centres the trim codes that the systematic offset needs over the corners. Nominal searches now end on code 37 at ss_cold and 26 at ff_hot, and the spans are at least 9.58 mV (ss_cold, towards code 63).

## Run

Follower operating-point deck and a span deck of the closed follower at codes 0, 32 and 63, at every corner with mirror widths between 5.5 and 8 um, then the offset bench at every corner.
