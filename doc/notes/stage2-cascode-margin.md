# Loop margins with the stage-2 cascode

## Failure

With the cascode at 24/1 um the 22 pF gain margin at ff_cold fell from 7.59 to 6.65 dB on the
schematics, and with the stage-2 mirror also at 0.5 um (27/0.5 um) it fell to 5.24 to 5.53 dB,
under the 6 dB row. With the cascode at 0.3 um and the mirror at 21.6/0.4 um the five corners
passed (6.80 dB at ff_cold, extracted), but the crossing ss_cold_bcs read 5.63 dB at 22 pF,
against 6.51 dB before the cascode.

## Cause

The cascode's gate capacitance and D6 add a pole near 1 GHz, and a longer mirror lowers the pole
at P2, both inside the margin of the 22 pF pole pair. The servo also raised the tail at the slow
corners by holding it at the current of a finger with 0.75 V across it, where the old diode copy
had lost a few percent near triode at 1.08 V, so the bandwidth at ss_cold_bcs rose from 39.9 to
about 42 MHz.

## Fix

The cascode is 0.3 um long, the mirror stays at 16/0.3 um, and the servo's sink XMss is 1.75 um,
which sets the tail near 48 uA at every corner. The crossing ss_cold_bcs then reads 6.47 dB at
22 pF on the schematics. The 0.4 um mirror would have cut the supply shift by about 30 uV more,
and was given up for the margin.

## Run

Bench `loopgain` at 22 pF at ff_cold, ss_hot and the crossing ss_cold_bcs (`benches/crossings.toml`)
for each variant, and the scratch supply sweep of the stage-2 cascode note.
