# Current per um changes with finger width

## Failure

A w=40u l=1u NMOS drawn as one finger on VBN carried 385 uA at tt instead of the 200 uA that 5 uA per um of the w=2u reference gives, and 444 uA at ss_cold. The same device drawn as twenty 2 um fingers carried 206 uA.

## Cause

The kit's MOS model scales the drain current with the width of each finger, not with total width alone. At tt with the gate on a 2 um reference, a 1 um NMOS finger carries 5 % less per um, a 4 um finger 11 % more and a 10 um finger 36 % more. PMOS fingers move less, with 2 um fingers at 4 % more and 8 um fingers at 3 % less per um than the 4 um reference.

## Fix

Every copy in the bias tree and the DAC keeps the finger width of its reference (2 um for VBN copies, 4.2 um for the tail finger, 1 um for the DAC units). Copies in other blocks need the same care. At tt, ss_cold and ff_hot a sink on VBN with its drain at 0.5 V carries 1 to 5 % more than 5 uA per um when drawn with 2 um fingers, but 15 to 28 % more with 4.75 or 5.5 um fingers. A source on VBP with its drain at 0.8 V carries 0 to 7 % less than 2.5 uA per um with 4.2 um fingers, and 3 to 10 % less with 8.75 um fingers.

## Run

Copy deck with single-finger and multi-finger copies on VBP and VBN at tt and ss_cold, and a deck with copies drawn like the amplifier's sources and sinks at tt, ss_cold and ff_hot.
