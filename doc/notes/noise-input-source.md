# Noise analysis without an AC input source

## Failure

The first run of the noise testbench at tt aborted with "Noise input source vreference has no AC value" and "doAnalyses: ac input not found". No density was written, the printed total was missing, and the sign-off command voided the run.

## Cause

ngspice's noise analysis also computes the input-referred noise, for which it divides by the gain from the named input source. A source with a DC value alone has no AC magnitude, so the analysis stops before its first point.

## Fix

The reference source of the noise testbench is given `dc {vref} ac 1`. The output density and the output total do not depend on the AC magnitude, and the operating point stays at VREF.

## Run

`signoff sim signoff/vilnestbuffer.toml noise --corner tt`, before and after the change.
