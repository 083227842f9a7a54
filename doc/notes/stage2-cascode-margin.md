# Loop margins with the stage-2 cascode

## Failure

With the cascode at 24/1 um the 22 pF gain margin at ff_cold fell from 7.59 to 6.65 dB on the
schematics, and with the stage-2 mirror also at 0.5 um (27/0.5 um) it fell to 5.24 to 5.53 dB,
under the 6 dB row.

## Cause

The cascode's gate capacitance and D6 add a pole near 1 GHz, and the longer mirror lowers the
pole at P2, both inside the margin of the 22 pF pole pair.

## Fix

The cascode is 0.3 um long (7.36 dB alone), and the mirror is 21.6/0.4 um, which keeps most of
the 0.5 um mirror's gain on the supply (the shift at ss_hot is -209 uV against -192 uV at 0.5 um
and -253 uV at 0.3 um) and leaves 6.81 dB at ff_cold with 22 pF on the schematics.

## Run

Bench `loopgain` at 22 pF at ff_cold on the schematics for each variant, and the scratch supply
sweep of the stage-2 cascode note.
