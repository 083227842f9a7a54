# DAC reference unit count

## Failure

The first replica reference fed a quarter of its current difference into the sixteen-unit diode
of the first DAC reference. At tt the span was 8.58 mV towards code 0 and 8.33 mV towards
code 63, against the 11 mV aimed for and close to the 8 mV row.

## Cause

The diode count was kept from the tail copy, which gave about 81 nA a unit. The replica pair passes
gm times dV, about 3.5 uA at tt with dV at 20 mV, and a little over a quarter of it, 0.94 uA, over sixteen units
gave 59 nA.

## Fix

The unit count of the diode sets the span without moving its drift. Twelve units gave 11.4 and
11.1 mV at tt. Once the replica copies half of its difference through XMns, twenty-three units give
11.1 and 10.8 mV at tt and 10.7 to 11.2 mV at every corner.

## Run

Offset bench at tt without mismatch, with sixteen and twelve units on the first replica, and at all
five corners with twenty-three units on the flipped-follower replica.
