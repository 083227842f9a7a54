# Step time of the model in Icarus

## Failure

The first model took 89 us of Icarus time per step of 2 ns. Three calibrations, 1.49 ms of simulated time, took 66 s, and the whole model bench 80 s at tt.

## Cause

The step was written as loops over real arrays with variable indices. Icarus evaluates such a loop element by element in its interpreter, and a 4 by 4 matrix product took 31 us in a loop against 3 us written out with constant indices. The model also stepped through the whole 50 us of every clock period, although it settles within a few microseconds of each code change.

## Fix

The matrices of the present mode are copied only when CAL changes. Once no node moves by more than 1e-12 V in a step, the model waits for its next input change and then rejoins its own step grid. The three calibrations then took 3 s and the loop-gain tones 1 s with the update written out term by term.

The step is now written as loops over the node and stage arrays, as the matrix equation reads, and the correction for the stages beyond their limits skips the stages within them. That costs about three times the Icarus time of the unrolled form: the model bench's Icarus part rose from 2.5 to about 7 s at tt and the logic bench from 44 to 128 s, with the same figures and the same calibration logs.

## Run

Small Icarus benches of a matrix product in loops, unrolled on arrays and on parameters, and the model bench at tt before and after. The model bench at tt and ff_cold and `make logic` before and after the loops, on commit `7e8a0c3`.
