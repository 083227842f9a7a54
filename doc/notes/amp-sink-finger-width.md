# Amplifier sinks on VBN ran high

## Failure

The first cut sized the Gm2 and Gm3 sinks at 5 uA per um (w=11u in two fingers, w=27u in four). At tt they carried 64 and 165 uA instead of 55 and 135 uA, so the amplifier took 1.577 mA against its 1.55 mA. Resized to the currents measured at tt, they still ran 10 % high at ss_cold and 8 % low at ff_hot, and the amplifier took 1.609 mA at ss_cold.

## Cause

The kit scales drain current with the width of each finger. The VBN reference is one 2 um finger, and fingers of 5 to 9 um carry 15 to 35 % more per um, by an amount that moves with corner and temperature.

## Fix

Every sink on VBN is now drawn in 2 um fingers like the reference (w=12u ng=6 for Gm2, w=48u ng=24 for Gm3), and the tails on VBP in 4.2 um fingers. The amplifier takes 1.536 mA at tt and 1.526 to 1.548 mA at the other corners, and the Gm3 sink carries 238 to 244 uA at every corner.

## Run

Operating-point deck of the follower with the bias stand-in at tt (failing), then at all five corners.
