# Output source current and the gain margin at 22 pF

## Failure

The first cut of the output current servo set the source to 32 times a 24 uA sink drawn in 1 um
fingers. The buffer then drew 1.65 to 1.75 mA flat over the supply, but the least gain margin at
22 pF fell from 7.66 to 5.92 dB at ff_cold on the schematics, under the 6 dB row, and the source
current spread from 646 uA (ss_cold) to 779 uA (ff_hot).

## Cause

Before the servo, the source carried 989 uA at ff_cold, because its replica diode sat at a lower
drain voltage than the source. At 22 pF the output pole follows the transconductance of Gm4 and of
the source, and both fall with the source's current, which fell by a quarter at ff_cold. The sink's
1 um fingers carried 4.1 uA per finger at ss_cold and 4.9 uA at ff_hot, so the spread came from the
sink, not from the servo, whose loop gain is near 40 dB.

## Fix

XMsk is drawn in two 2.7 um fingers, near the 2 um of the VBN reference, and carries 26.5 to
27.1 uA at every corner. The source then carries 845 to 865 uA, the buffer draws 1.83 to 1.86 mA
at every corner and over the supply, and the gain margin at 22 pF is 6.86 dB at ff_cold. Three
2 um fingers (28 to 29 uA) took ff_cold to 1.926 mA, over the 1.9 mA budget. The diode XM23 was
also halved to 2.3 um, since it no longer has to match the source, which saves about 8 uA and added
0.15 dB at 22 pF.

The margin beyond the specified 22 pF is not kept. At 33 pF and ff_cold the extracted core gave
3.83 dB with three 0 dB crossings, against 6.02 dB before the servo, because the source there
carries 0.86 mA instead of 0.99 mA.

## Run

Operating-point deck of the regulating follower across the supply, and benches `loopgain` (0, 10
and 22 pF) and `psrr`, at the five corners on the schematics, with the sizes above and commit
`d8547da` last. Bench `loopgain` at 33, 47 and 100 pF on the extracted core of commit `acc0ade`.
