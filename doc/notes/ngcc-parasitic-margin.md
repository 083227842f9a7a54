# Phase and gain margin of the first-cut amplifier

## Failure

The first-cut amplifier, sized to the budget's currents and transconductances (Gm1 0.37 mS, Gm2 0.72 mS, Gm3 1.78 mS, Gm4 13.8 mS), gave 51.6 degrees of phase margin and 6.3 dB of gain margin at tt. At ff_cold the gain margin was 5.9 dB and at ff_hot 48.8 degrees and 5.6 dB. The node equations with the same transconductances and no parasitics give 61 degrees and 10.8 dB.

## Cause

No single parasitic dominates. The first-stage mirror pole (324 MHz), the Gm2 and Gm3 PMOS mirrors, the gate load of the Gm2, Gm3 and Gm4 inputs on N1B, V02 and V03 and the drains on OUT each cost 0.5 to 3 degrees, and together they cost about 10 degrees and 4.5 dB. Replacing the Gm1 stage, the Gm2 mirror or the Gm3 mirror by an ideal element recovered 3.2, 2.9 and 0.7 degrees.

## Fix

The Gm2, Gm3 and Gm4 inputs and their twins moved to short channels (0.25 um for Gm2 and Gm3, 0.13 um for Gm4), which cuts the gate load on N1B, V02 and V03 by two to four times. Current was then moved from the output source into Gm3, which is the stage that sets the gain margin. The Gm3 input now carries 235 uA (3.4 mS at tt) and Gm4 about 610 uA (11.8 mS), so the stage ratios at tt are near 1, 2.4, 9.2 and 6.4 instead of 1 2 5 7. The amplifier takes 1.536 mA at tt, within its 1.55 mA. The loop now gives 59.3 degrees and 10.1 dB at tt and at least 58.1 degrees and 9.2 dB (ff_cold) at every corner.

## Run

Loop-gain deck (double injection at INN behind S_fb) at tt and then at ss_cold, ss_hot, ff_cold and ff_hot, with variants that replaced one stage at a time by an ideal element.
