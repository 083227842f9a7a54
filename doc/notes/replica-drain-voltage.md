# Replica drains at different voltages

## Failure

The first replica reference took gm times dV from its pair by copying the smaller drain current
into the larger side's node X, where an NMOS diode (XMnx) sank the rest, and copied that diode
into VBD. The input-referred step still rose over temperature: span_drift_pct was +6.1 % at tt,
+7.1 % at ss_cold and ss_hot and +5.1 % at ff_cold and ff_hot (from +34 % before). XMnx drawn in
2 um fingers at the density of the mirror diode left +5.6 % at tt.

## Cause

The difference current moves with gm/ID (XMnx carries 0.47 of the diode's current at -40 C and
0.35 at 85 C), so the diode voltage at X moved from 12 mV above the mirror diode's drain DA to
13 mV below it. The 0.5 um replica PMOS and the NMOS copy together move the difference by about
1.3 % for 10 mV between their drains, which tilts the step by about 3.6 %. The copy XMns had its
drain on VBD, 0.34 V above X at -40 C and 0.46 V at 85 C, which added about 1.5 %. With X held at
DA by an ideal source and an ideal copy the drift was 0.4 %. The replica itself tracks the input
pair: a device deck gave the same ratio of transconductances (0.4015) at -40 and 85 C, at either
drain voltage.

## Fix

Each replica drain is the source of a flipped follower on TR with a fixed current from VBP, so
DA and X sit at one voltage whatever their currents, and the mirror copy drains at that voltage.
XMns drains at YS, held near X by the cascode XMks on TR at the followers' density. The drift is
now +1.4 to +1.6 % at every corner.

## Run

Offset bench without mismatch at all five corners for the diode replica, and at tt for the 2 um
fingers. A probe deck of the replica currents and drain voltages, a span deck with X held at DA
and with an ideal copy, and a device deck of both pairs over -40 to 85 C at tt.
