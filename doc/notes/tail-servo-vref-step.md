# Tail servo and the VREF step

## Failure

With the servo's amplifier reading TR directly, the follower's step from 0.25 to 0.35 V settled
to 0.1 % in 252 ns at tt and 337 ns at ff_hot, against 161 and 213 ns with the same circuit and
no servo. OUT dipped by about 0.8 mV at 150 ns and overshot by 0.3 mV at 200 ns before its
usual creep.

## Cause

TR is the replica pair's tail node and follows VREF at once, while TS follows only as the servo
moves VBP. The 100 mV step therefore steered the amplifier fully, and its whole tail current
moved VBP by several millivolts, which moved every tail current by several percent for about
100 ns.

## Fix

The amplifier reads TR through a low-pass filter, first 130 kOhm of rhigh and 0.5 pF (XRs and XCr,
about 65 ns), now a PMOS in triode with the same capacitor (about 0.1 us)
(`servo-filter-resistor.md`). With rhigh the step settled in 120 to 228 ns over the five corners on
the schematics, as before the servo, and in 133 to 228 ns in the sign-off run on commit `3474e7d`,
still over 200 ns at ss_hot and ff_hot. A filter of about 1 us turned the jolt into a slower creep
of about 180 uV and settled later (296 ns at tt), so the short filter was kept. In use VREF is
fixed, and the filter also keeps VREF's noise out of VBP.

## Run

Bench `step` on the schematics at tt and ff_hot (and all five corners for the kept filter), with
the filter's time constant from 0 to 1 us.
