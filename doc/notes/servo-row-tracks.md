# Tracks of the narrow servo rows

## Failure

The first drawing of the output current servo matched its schematic in LVS but failed DRC with two M1.b markers (0.175 um against 0.18 um) between the XMsk row and the servo mirror above it. The same drawing with the rows' former rule for their tracks passed DRC and failed LVS: 22 nets in the layout against 25 in the schematic, with PG, SO and SD merged into VSS and one MIM capacitor missing.

## Cause

The XMsk row drew its dummies' gate pads on the side away from its own gates, facing the Metal1 pads of the mirror's VSS track. Under the former rule a row drew its source and drain tracks inside the finger once the finger was 1 um wide, spread evenly between 0.4 um from either edge. XM24, now a single 1 um finger, would have its VSS and PG tracks 0.2 um apart centre to centre, so the two 0.2 um Metal2 tracks touch, and the mirror XMsd/XMsm three tracks 0.1 um apart. Metal2 of two nets that overlaps is one shape to DRC, so only LVS sees the short, and it takes the top plate of XCs (SO) into VSS with it.

## Fix

The XMsk row has its dummy gates on the side of its own gates. Tracks are drawn inside a finger only where they stand at least 0.6 um apart, and beyond the gates as in the one-finger holds otherwise. No earlier row changes, since the closest tracks inside a finger were 1.2 um apart. DRC then found nothing, LVS matched 49 devices and 11 ports, `layout/rules.py` found nothing, and the layout fault `gm1_drains_swapped` still failed LVS.

## Run

`make layout`, then `signoff run signoff/ngcc_amp.toml --only drc,lvs -j 2`, with the servo drawn on `d8547da`, before and after each change, and `signoff run signoff/ngcc_amp.toml -j 2` at the end.
