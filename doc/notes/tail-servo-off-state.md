# Tail servo with EN low

## Failure

The first sign-off run with the tail servo stopped in the `powerdown` testbench at ff_cold. The
operating point with EN low was found, but the transient made no progress for more than ten
minutes, on the extracted core and on the schematics alike.

## Cause

With EN low VBP sits at VDD and VBN at VSS, so the replica finger XMst, its sink XMss and the
servo's tail are all off. TS, the replica's drain, then floated between two off devices with its
0.5 pF cap, at 16 mV in the operating point, and the solver found no step size that settled it.

## Fix

XMsoff, a minimum NMOS on ENB, holds TS at VSS while EN is low and is off in regulation. The
testbench then ran in seconds and read 0.013 uA at ff_cold, and the power-down current stays at
1.44 uA at worst over the corners.

## Run

Bench `powerdown` at ff_cold on the schematics before and after XMsoff, and the sign-off run on
commit `3474e7d`.
