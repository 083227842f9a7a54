# Operating point of the model decks

## Failure

Each AC analysis of the model bench's deck took 1.6 to 2 s before it swept a single frequency, and a deck with eight AC runs took 16.6 s at tt.

## Cause

Every AC analysis and the first point of every DC sweep solves the buffer's operating point again from nothing. The direct Newton solve fails from zero on the extracted core, so each one falls back to a dynamic gmin stepping of about 1,000 iterations. Raising `itl1`, `rshunt` or `gminsteps` and `noopiter` left it at 800 to 1,400 iterations.

## Fix

A first deck solves the operating point once and writes the node voltages with `wrnodev`. The trim and AC decks include them as `.nodeset` lines, and each of their analyses then converges from the nodesets without gmin stepping. All three decks share one circuit (`benches/model_circuit.inc`), so every node of the nodesets exists in each, and each analysis starts in the state of the operating point (code 32, detector input at 0 V). The eight AC runs now take about 2 s.

## Run

Scratch decks of the buffer at tt with one and three operating points, with `.nodeset` and with `.ic` lines from `wrnodev`, and the AC deck with and without the nodesets.
