# Transient step held at the print step

## Failure

The 550 us d_cosim deck with `.tran 10n 550u` produced 56,600 time points and took 34 s of wall time, about one point every 10 ns, although nothing moves between clock edges.

## Cause

When TMAX is not given, ngspice limits the time step to the smaller of TSTEP and (TSTOP - TSTART)/50. A 10 ns print step therefore caps the internal step at 10 ns for the whole run.

## Fix

The maximum step is given explicitly, `.tran 10n 550u 0 50n`, which lets the step grow to 50 ns between edges while breakpoints still resolve the edges themselves. The same deck then takes 12,600 points and 8 to 12 s. The whole-circuit calibration benches need the same fourth argument to stay inside their time budget.

## Run

Dev deck of the logic in d_cosim at tt, with and without the fourth argument of `.tran`.
