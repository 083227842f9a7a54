# Output current servo with EN low

## Failure

With the output current servo added, the `powerdown` testbench at ff_cold found its operating
point with EN low and then made no progress in the transient for more than ten minutes on the
schematics. The other four corners ran in seconds.

## Cause

XM34 and XM35 held the servo's output SO and the replica's drain DR at VSS, but the tail node SV
of the servo pair was left between the off tail XMst and the two off pair devices, whose n-well is
SV itself. It sat at 46 mV in the operating point and was held by leakage alone, as TS was before
XMsoff (`tail-servo-off-state.md`).

## Fix

XM36, a minimum NMOS on ENB, holds SV at VSS while EN is low. A hold to VDD would have turned the
pair on, with its gates at VSS and VREF, and drawn current through XM34. The testbench then read
0.013 uA at ff_cold and 1.44 uA at worst (ff_hot).

## Run

Bench `powerdown` at the five corners on the schematics of commit `d8547da` before and after XM36.
