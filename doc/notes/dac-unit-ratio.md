# DAC unit current against the tail

## Failure

The first DAC reference copied one 4.2 um finger of the tail from VBP, divided it ten to one in a plain NMOS mirror and fed a diode of sixteen units. At tt the unit current was 76 nA, where the tail's 42 uA over 640 gives 65.6 nA, and the ratio of tail to unit ranged from 554 (ff_cold) to 586 (ss_cold). The span would have been 16 % wider than planned at tt.

## Cause

Both copies in the chain ran at drain voltages far from their references. The divider copy drains into VBD (0.75 V at tt) while its diode sits at 0.36 V, and the tail finger drained into that diode at 0.36 V while the first-stage tail works with its drain near 0.8 V. Each mismatch added several percent in the same direction.

## Fix

A diode-connected cascode now sits on the divider diode and a one-finger twin cascodes the divider copy, so the copy's drain follows the diode. The same cascode lifts the drain of the tail finger to 0.67 V at tt (0.81 V at ss_cold), near the tail's own. The ratio is now 623 to 642 at the five corners with a unit of 60.8 to 67.4 nA, and the unit follows the tail within 3 %.

## Run

Bias tree operating-point deck with a 16.8 um tail copy at 0.8 V and one DAC unit at 0.45 V, at all five corners before and after the change.
