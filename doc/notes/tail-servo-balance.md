# Balance of the tail servo's amplifier

## Failure

With the source reference diode at 5 uA, the servo's amplifier ran steered to one side (0.25
against 1.21 uA at ss_cold, 1.08 V), so TS sat 60 mV below TR and the first-stage tail still rose
by 2.4 % from 1.08 to 1.32 V at ss_cold, against 6.2 % without the servo.

## Cause

The amplifier adds to or takes from the diode's current, up to its own tail of about 1.5 to 2 uA.
The diode carried less current per um than the replica finger wants, so the amplifier had to sink
almost its whole tail from VBP and had no gain left.

## Fix

XMnp is 1.2 um (6 uA), near what the servo asks at every corner, so the pair stays within about
0.7 uA of balance over the supply range at every corner. With the final sink the tail moves by
-0.5 to +1.3 % from 1.08 to 1.32 V. Up to 0.8 % of that is the testbench's own IBIAS, a PMOS
mirror from VDD, which moves by that much over the range.

## Run

The scratch supply sweep of the stage-2 cascode note, printing the servo's branch currents.
