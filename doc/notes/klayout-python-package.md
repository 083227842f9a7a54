# KLayout Python package shared with the sign-off tools

## Failure

Installing `klayout==0.30.14` with `python3 -m pip` for the layout scripts removed the package that
the sign-off command imports, and every `signoff` call then stopped with "No module named 'klayout'".

## Cause

The machine's python3 reads the sign-off tools' own site-packages through a path file. pip saw the
klayout 0.30.12 installed there, uninstalled it to satisfy the newer pin, and put 0.30.14 where the
sign-off interpreter does not look.

## Fix

`requirements.txt` pins klayout at 0.30.12, the version that is already there, so pip finds the
requirement met and touches nothing. The package was put back into the sign-off tools' folder with
their own interpreter.

## Run

`signoff sim signoff/vilnestbuffer.toml openloop --corner tt` failed on the import and passed again
after the repair (103.39 dB).
