# Tail servo's filter resistor

## Failure

The filter between the replica pair's tail node TR and the tail servo's amplifier was 130 kOhm of
rhigh with 0.5 pF. Every circuit of the buffer must be built on sg13_lv MOS, rsil and cap_cmim, and
rhigh is none of them.

## Cause

rhigh gave the filter's 65 to 90 ns in 24 um2. The same resistance in rsil would be about 9 mm of
0.5 um line.

## Fix

The resistor is now a PMOS in triode, XMrs (0.3/2.5 um, gate at VSS, source and well on TR), about
215 kOhm at tt and 150 to 280 kOhm over the corners, with the same 0.5 pF. The filter carries no DC
current.

The filter lies inside the servo's loop. A loop break at the gate of the servo pair's TS side, on
scratch copies of the netlist that the rows judge, gave these phase margins in degrees, before the
hold below, which left them unchanged to 0.1 degree:

| filter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rhigh, 130 kOhm | 54.6 | 62.3 | 85.3 | 45.2 | 47.9 |
| PMOS 0.3/1.75 um | 54.4 | 59.9 | 85.9 | 43.8 | 51.0 |
| PMOS 0.3/2.5 um, kept | 55.8 | 61.4 | 87.1 | 45.8 | 52.5 |
| PMOS 0.3/3.5 um | 56.8 | 62.4 | 88.1 | 47.1 | 53.5 |

A longer PMOS adds margin at ff_cold but slows the servo's reading of a VREF step at the hot
corners. The step settled in 232 ns at ss_hot with 1.75 um, 273 ns with 2.5 um and 322 ns with 3.5
um, against 242 ns with rhigh. The 2.5 um PMOS is the shortest of those tried that keeps 45 degrees
at every corner.

rsil was tried first, 25 kOhm (ten legs of 187 um) with 2.4 pF (40 by 40 um), the least area for the
time constant. The step settled in 157, 275 and 252 ns at tt, ss_hot and ff_hot, against 146, 242
and 245 ns with rhigh. Its own capacitance, about 0.2 pF spread along the line, half of it on TR, is
the likely cause, and was not isolated.

The PMOS turns off with TR, so while EN was low TF had no DC path, and at the crossing ss_cold_1v32
the calibration and dacref testbenches stopped on a failed operating point (timestep too small), as
TS did before XMsoff (`tail-servo-off-state.md`). XMfhold, an NMOS on ENB, holds TF at VSS while EN
is low, and is long to keep its leakage through the filter small in regulation. At the fast hot
corners that leakage still sets TF about 1 mV below TR, far under the servo pair's own mismatch.

With the kept filter, `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9` ended SIGNOFF
PASS. The step settled in 272.8 ns at ss_hot and 119.4 to 167.3 ns at the other corners, and VBP
within 0.39 to 0.64 us of EN. The two new devices take part in the kit's mismatch draw, so every
mismatch sample of that run is another one than before (`doc/runs.rst`).

## Run

The resistances are from an operating-point deck of each resistor alone, with 5 or 10 mV across it
at TR's voltage at each corner. The rsil filter ran `signoff sim signoff/vilnestbuffer.toml step
loopgain psrr --corner tt,ss_hot,ff_hot`, and the PMOS filters `signoff sim
signoff/vilnestbuffer.toml step dacref` at the five corners, on the circuits of `afae2f2`. The loop
breaks ran AC on the step testbench's decks with a 1 V AC source between TS and the gate of XMoa,
and `tools/measure.py loopgain` read the margins. They are scratch runs and are not committed.
