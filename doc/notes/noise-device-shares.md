# Device shares of the noise total named through subcircuits

## Failure

The noise testbench was to print the share of the kit mirror that feeds IBIAS next to the share of the reference resistor. `let` on `onoise_total_n.xmbias_diode.nsg13_lv_pmos` failed with "vector is not available", although `display` listed that vector in the noise2 plot, and every figure computed from it was lost.

## Cause

ngspice reads a dot in a vector name as the separator between a plot and a vector, so a device share whose name runs through subcircuits cannot be reached from an expression, quoted or not. The mirror devices are kit subcircuits, so their shares always carry dots. A top-level element such as rreference gives `onoise_total_rreference`, which has none.

## Fix

The testbench prints `reference_noise_uv` from the reference resistor alone and leaves the mirror inside `noise_uv`. The datasheet says that the total includes both.

## Run

A copy of the tt run deck of the noise testbench with `noise ... dec 10 10 10meg 1` and several forms of the vector name in `let` and `print`.
