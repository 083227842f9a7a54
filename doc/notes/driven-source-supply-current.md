# Supply current of the driven output source over the supply

## Failure

At the crossing ff_hot_wcs (ff, 1.32 V, 85 C, worst-case passives) the buffer drew 1.94 mA while regulating, over the project's 1.9 mA budget, which CI judges at tt alone (1.78 mA there). The bias testbench of the sign-off run read 1.99 mA at ff_cold and 1.61 mA at ss_cold, against 1.72 to 1.78 mA before the output source was driven.

## Cause

The driven source XM17 copies its replica diode XM23 at 0.13 um. The replica's drain sits at its own gate voltage, about 0.5 V below VDD, while the source's drain sits at OUT, VDD less 0.9 to 1.0 V. Drain-induced barrier lowering at that length makes the ratio follow the drain voltage, so the source carried 733 uA at ss_cold, 910 uA at tt and 1104 uA at ff_cold, where the long 357/1 um source had carried 873 to 920 uA.

## Fix

A servo holds the source's current. The replica finger XMsr, one of the source's fingers, has its
drain held at INP (VREF in the buffer) and must carry a copy of IBIAS on VBN, and a small PMOS-input
amplifier adds to the diode's current through XMsg until it does (`source-servo-current.md`). The
buffer then drew 1.830 to 1.863 mA over the corners in the sign-off run on `acc0ade`, flat over the
supply, and the project's 1.9 mA budget is judged at every corner.

## Run

Operating-point deck of the regulating follower on the schematic at the five corners and four crossings, the `bias` testbench (`supply_ma`) of the sign-off run on `658fb17`, and `make crossings` on `6813e6f` and `658fb17`. The sign-off run and `make crossings` on `acc0ade` after the servo.
