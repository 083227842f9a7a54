# Bandwidth margin for the extracted core

## Failure

The first amplifier reached 21.2 MHz at ss_hot on the schematic, 6 % over the specification's 20 MHz, which the extracted core's wiring would take. Raising both first-stage tails from four to five 4.2 um fingers (42 to 52 uA) gave 24.5 MHz at ss_hot but left 55.0 degrees and 8.10 dB at ff_cold, at the edge of the 55 degree and 8 dB targets.

## Cause

Only the first stage had moved, so GB rose by 15 % against fixed f2, f3 and f4 at every corner, and the first-stage mirror pole stayed where it was. ff_cold, with bcs MIM and cold transconductance, has the highest GB against the fixed 10 pF load.

## Fix

Each stage after the first was raised in its own reference-width fingers. The Gm2 sink went from six to seven 2 um fingers (about 70 uA), which alone gave 2 degrees back at ff_cold but cost 0.25 dB of gain margin. The Gm3 sink went from 24 to 28 fingers (about 280 uA) and the output source from 80 to 84 fingers (about 0.9 mA), which restore the gain margin. On the schematic with the core's estimated wire loads the loop then had 24.5 MHz at ss_hot and 57.3 degrees and 8.54 dB at ff_cold, and the regulating follower takes about 1.75 mA at tt including the bench's bias mirror.

| device | before | after |
|---|---|---|
| XM1, XM18 tails | w=16.8u l=1u ng=4 | w=21u l=1u ng=5 |
| XM9 Gm2 sink | w=12u l=1u ng=6 | w=14u l=1u ng=7 |
| XM14 Gm3 sink | w=48u l=1u ng=24 | w=56u l=1u ng=28 |
| XM17 output source | w=340u l=1u ng=80 | w=357u l=1u ng=84 |

## Run

Loop-gain bench at tt, ss_hot and ff_cold for each trial (tails alone, then with the Gm2, Gm3 and output changes one at a time), then at all five corners for the final sizes.
