# Supply current of the driven output source over the supply

## Failure

At the crossing ff_hot_wcs (ff, 1.32 V, 85 C, worst-case passives) the buffer drew 1.94 mA while regulating, over the project's 1.9 mA budget, which CI judges at tt alone (1.78 mA there). The bias testbench of the sign-off run read 1.99 mA at ff_cold and 1.61 mA at ss_cold, against 1.72 to 1.78 mA before the output source was driven.

## Cause

The driven source XM17 copies its replica diode XM23 at 0.13 um. The replica's drain sits at its own gate voltage, about 0.5 V below VDD, while the source's drain sits at OUT, VDD less 0.9 to 1.0 V. Drain-induced barrier lowering at that length makes the ratio follow the drain voltage, so the source carried 733 uA at ss_cold, 910 uA at tt and 1104 uA at ff_cold, where the long 357/1 um source had carried 873 to 920 uA.

## Fix

None yet. The specification bounds the supply current at tt only, and every corner stays below its 2.0 mA. The miss stands in `signoff/pending`. A replica held at the source's drain voltage, for example by a small loop that servos the replica's drain to VREF, would hold the current over the supply. A longer source (0.18 um) was tried for its lower drain dependence and lost 3.5 dB of gain margin at 22 pF (`load-capacitance-ringing.md`).

## Run

Operating-point deck of the regulating follower on the schematic at the five corners and four crossings, the `bias` testbench (`supply_ma`) of the sign-off run on `658fb17`, and `make crossings` on `6813e6f` and `658fb17`.
