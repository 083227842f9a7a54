# Offset bench judged the last trial code

## Failure

The first offset run at tt left 531 uV after trim in one of four mismatch samples, three times the half step of 176 uV that the search should leave.

## Cause

The bench ran the closed-loop point after the sixth trial without applying the final code. The trim sources still held the last trial code, so a cleared last bit was judged one code too high.

## Fix

The trial loop runs a seventh pass that applies the final code with CAL low. The same sample then gave -170 uV.

## Run

`signoff sim signoff/vilnestbuffer.toml offset --corner tt --samples 4`, before and after the fix.
