# First calibration of the logic bench started from unknown registers

## Failure

After EN was made to rise at a set delay after a rising CLK edge, with EN low for only 0.3 of a period before that edge, the first calibration of the logic bench ended at code 32 with OUT at VSS, a residual of -300 mV. The other 63 calibrations passed.

## Cause

The testbench declares EN low at time zero, which makes no falling edge, so the asynchronous clear of the synchroniser never fired. The first rising CLK edge came at the same instant as EN rose, so the synchroniser never saw EN low, and the search registers kept their unknown start values. In silicon the clear acts on the level; in simulation it needs an edge of EN or a CLK edge with EN low.

## Fix

EN is held low for 1.3 periods, across at least one rising CLK edge, before each calibration, then waits for the next rising edge and its delay. The reset test, which drives EN from unknown to low at time zero, still covers the start from unknown registers. The bench then passed with no failure, and the planted early-ending search still failed 32 of 64 calibrations.

## Run

`signoff sim signoff/vilnestbuffer.toml logic` at tt, failing and then passing, and `tools/logic_bench.py` on a copy with `tests/faults/sar_search_ends_early.patch`.
