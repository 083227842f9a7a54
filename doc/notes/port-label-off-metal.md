# Port label beside its wire

## Failure

After the port labels were moved apart for the layout plot, LVS of the core reported 17 nets against 16, with port INP lacking two PMOS gates and an unmatched net holding the two INP gates of the lower Gmf1 row. The layout had matched before the move.

## Cause

The INP text was placed at the height of the lower Gm1 row, below the end of the INP spine on Metal3, so it stood on no metal and no longer marked the INP net as the spine did. The wiring itself was sound. With the label back on the spine, the extracted netlist has all eight INP gates on one net.

## Fix

Each spine now returns its own midpoint, and the Metal3 ports are labelled there. OUT, VSS and VBN stay on their Metal4 lines.

## Run

`make layout`, then `signoff run` with `--only drc,lvs` on the core's configuration, with a schematic that had no wire-load capacitors, failing with the moved label and matching with the label on the spine. `signoff extract` then gave the netlist that was read for the INP gates.
