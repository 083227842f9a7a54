# Offset bench without an operating point at a crossing

## Failure

In `make crossings` with the new core extracted, the offset bench's nominal run at ss_cold_1v32 (ss, 1.32 V, -40 C) found no operating point for the closed loop at code 0. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, so the two trim-span rows were not measured there. The six search points and the closed loop at the final and start codes had converged in the same run, and the same deck converged with the core as a schematic.

## Cause

Every DC point starts from nothing after `reset`, and at -40 C several nodes of the extracted core and of the DAC are held only by junction leakage and the solver's gmin. More gmin steps, more source steps or a higher iteration limit did not help.

## Fix

The offset bench sets `.options rshunt=1e12`, as the calibration bench already did for its power-down start. Every node gets a 1 TOhm path to ground, which moves OUT by nanovolts. The failing point then converged with span_low_mv = 10.23 and span_high_mv = 9.93, and the 100 mismatch runs of the five corners had converged with and without it.

## Run

`signoff sim benches/crossings.toml offset --corner ss_cold_1v32 --samples 0`, and its deck run by hand with `gminsteps=100`, `srcsteps=100`, `itl1=1000` and `rshunt=1e12` in turn.
