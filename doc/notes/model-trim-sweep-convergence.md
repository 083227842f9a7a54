# Trim sweep of the model bench

## Failure

The first trim deck of the model bench stepped the code from 0 to 127 in one DC sweep of the whole buffer in regulation, with each trim input switched at once between the rails. Every code needed a gmin stepping of about 1,000 iterations, and the 128 points took 2 min 35 s at tt. A Gray path from code 32, which changes one bit per code and ramps it over four sweep points, converged at tt but still fell back to gmin stepping at 32 of the 63 changes at ff_cold, and the deck took 105 s there.

## Cause

The DAC's switch pair breaks before it makes when a trim input rises. As T rises, the N1A switch turns off while the complement from the DAC's own inverter is still high, so the switch node follows T up as a source follower, to 1.21 V at ff_cold with T at 0.66 V. The inverter then flips within about 70 mV of its input and the switch node collapses to 0.65 V. A sweep step of 0.33 V across that point leaves Newton too far from the new solution. The DAC alone with N1A and N1B held by sources converged through the same sweep, so the closed loop's response to the collapse is part of the hazard. A falling input makes before it breaks and converged.

## Fix

Each bit ramps over one unit of the path with eight sweep points, 0.35 of the supply in the first point, steps of 0.05 of the supply from 0.35 to 0.65, and the rest in the last point, so the inverter's transition is crossed in small steps at every corner. Bit 5 is the fastest-changing bit of the path and bit 0 the slowest. The sweep starts at code 32 from the nodesets of the operating-point deck. The deck then needs no gmin stepping at tt, ss_cold, ss_hot and ff_hot and one at ff_cold, and takes 5 to 10 s. The table at ff_cold agrees with the one from the linear ramp to 1e-11 V.

## Run

`signoff sim signoff/vilnestbuffer.toml model` at every corner, and the trim deck of its ff_cold run folder alone with the sweep step, the ramp shape, the bit order, `itl2`, `rshunt`, `gmin` and source stepping changed, with the amplifier and with the DAC alone.
