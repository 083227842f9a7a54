# Follower ringing at 22 pF

## Failure

With the core extracted and 22 pF beside the 10 kOhm load, the loop at ff_cold had a gain margin of 2.57 dB and its magnitude rose above 0 dB again at 138 MHz, with three 0 dB crossings in all. The step rang at 137 MHz, and at 47 and 100 pF the follower oscillated.

## Cause

The output stage's frequency gm4 / CL halves at 22 pF, and the inner pole pair near 140 MHz, whose damping is about 0.2 at 10 pF, then has almost none. Only Gm4 drives the load, because the 357/1 um output source sits on VBP. That source could not simply be driven from V03, since its 3.2 pF gate is twelve times that of Gm4.

## Fix

The output source is now a short PMOS (146.4/0.13 um, 32 fingers) whose gate PG is coupled to V03 by a 1.35 pF MIM capacitor and held at DC by a one-finger replica diode fed with 22 uA from VBN. Below about 30 MHz the gate follows the replica and so VDD, which keeps the PSRR at 1 MHz (48.9 dB at tt on the schematic against 48.5 dB before). Above it the source pushes while Gm4 pulls, which adds 11.3 mS to Gm4's 11.9 mS at tt without more current. V03 sees the gate through the capacitor, about 0.2 pF. On the schematic the gain margin at 22 pF became 7.8 dB at ff_cold and at least 8.1 dB at the other corners, with one 0 dB crossing at 0, 10 and 22 pF. The supply current at tt rose from 1.748 to 1.784 mA. With the core drawn and extracted, the sign-off run on `658fb17` gave at least 7.78 dB and 56.5 degrees (ff_cold, 22 pF) and one 0 dB crossing at every corner and load.

A first trial with the source at 0.18 um (24 fingers of 6.1 um) reached only 4.3 dB at 22 pF at ff_cold, because its larger gate and lower transconductance at the same current gave less than the short device. A trial with a 0.6 pF capacitor gave 7.2 dB against 7.8 dB with 1.35 pF.

The current of the driven source is set by the replica, whose drain sits at its own gate voltage while the source's drain sits at VDD less 0.3 V. At 0.13 um the ratio therefore follows the supply, and the source carried 733 uA at ss_cold and 1104 uA at ff_cold against 873 to 920 uA for the long source it replaced. Gm4 takes the difference, 381 to 835 uA.

## Run

Loop-gain deck with `.param cload` at 0, 10, 22, 33, 47 and 100 pF and an operating-point deck of the regulating follower, both on the schematic at the five corners and the four crossings, with variants of the source's length, finger count and coupling capacitor.
