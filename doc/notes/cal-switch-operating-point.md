# Calibration switch operating point

## Failure

The first cal_switch drew its break-before-make from two cross-coupled NOR gates, each fed back from the other switch's gate driver. With OUT driven through 100 Ohm, INN loaded with 0.3 pF and CAL low, the operating point failed at ss_cold and ss_hot. Gmin stepping, source stepping and the transient operating point all stopped with 'timestep too small', and every node read NaN. The same deck converged at tt, ff_cold and ff_hot, and at every corner once OUT was an ideal source.

## Cause

The feedback loop through the two NOR gates and their inverters gives Newton's method a loop of high-gain stages starting from zero volts. At the slow corners the iteration did not find the one stable state, although CAL fixes it. Tying the NOR feedback inputs to VSS alone made the operating point converge, which located the fault in the loop and not in the switch devices.

## Fix

The break-before-make is now feed-forward. CAL passes a chain of four long-channel inverters, and each switch enable is a gate of CAL and its delayed copy (NOR for S_fb, NAND for S_short). A switch turns off on the CAL edge and the other turns on only after the chain delay. The gap between one NMOS gate falling through 0.3 V and the other rising through 0.3 V is 0.36 to 1.1 ns over the five corners, and the operating point converges at each of them.

## Run

Break-before-make deck with CAL driven through 1 kOhm and 10 ns edges, OUT through 100 Ohm at 0.35 V, INN on 0.3 pF, at ss_cold (failing) and then at all five corners.
