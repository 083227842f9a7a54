# Drawn core after the stage-2 rescale

## Failure

With XM7 and XM8 at 16/0.3 um in two 8 um fingers, `make layout` drew the core without complaint, but the kit's DRC found three M2.b, two M3.b and one V2.a markers near the P2 and V02 spines (x 47 and 58 um, y -14 um). With four 4 um fingers the V2.a marker went, one M2.b and two M3.b remained at the P2 spine (y -8.6 um), and LVS found the ports VSS and VBN shorted.

## Cause

The Gm2 mirror row stood 2 um taller, so its P2 gate bar and the V02 bar of the Gm3 input below it came down onto the tracks of the P2 and V02 holds, 0.11 um apart on Metal2 and with two Via2 cuts merged into one shape. In 4 um fingers the mirror's P2 track, the lowest of its three, came within 0.2 um of the P2 track of the Gm2 input beside it. The Gm2 sink, now 11 fingers long, ends under the holds, and the mirror in four fingers a device is 2.7 um wider, which moved the holds 1.9 um to the right. The sink's VBN spine at its right end then ran 0.16 um, centre to centre, from the VSS spine of the holds, and the two 0.3 um wires merged on Metal3.

## Fix

The mirror is drawn in four 4 um fingers a device, interdigitated ABBA ABBA with a dummy at each end, with its P2 track in the middle of the row. The VBN spine of the Gm2 sink stands at the sink's left end. DRC then found nothing, LVS matched 36 devices and 10 ports, `layout/rules.py` found nothing, and the layout fault `gm1_drains_swapped` still failed LVS.

## Run

`make layout`, then `signoff run signoff/ngcc_amp.toml` and `python3 layout/rules.py build/layout/ngcc_amp.gds`, before and after each change.
