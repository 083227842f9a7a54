# First DRC run of the drawn core

## Failure

The first GDS from `layout/ngcc_amp.py` matched its schematic in LVS but broke four rules of the kit's DRC deck:

| rule | markers | where |
|---|---|---|
| pSD.b | 32 | beside every dummy finger of the PMOS rows |
| NBL.b | 4 | between the end ties of the two rows of each input pair |
| LU.a | 1 | in the middle of the output source (XM17) |
| V2.a | 2 | on the INP spine between the two input pairs |

## Cause

Each dummy stands on its own active area, 0.42 um from the row, and the pSD that each PMOS PCell draws 0.18 um around its active area left a 0.06 um gap, against 0.31 um. The `ntap1` PCell draws nBuLay 0.24 um around itself, so two ties at the ends of rows 0.86 um apart left 0.38 um of nBuLay space, against 1.5 um. XM17 is a single row of about 120 um with ties at its two ends only, so its middle fingers were some 60 um from a tie, against 20 um. The INP gate bars of the upper and lower row of a pair overlap and merge, and a via stack on each bar put two Via2 cuts 0.18 um apart into one shape.

## Fix

Every PMOS row gets one pSD rectangle over all its fingers, and each input pair gets one more between its rows. The ties of the upper row of a pair reach through the lower row, which has none of its own. XM17 has a tie strip along its far side, joined to its VDD track every 15 um. Only the upper row of each pair is tapped for INP. DRC then found nothing, and LVS still matched.

## Run

`make layout`, then `signoff run` with `--only drc,lvs` on the core's configuration, with a schematic that had no wire-load capacitors, before and after the changes.
