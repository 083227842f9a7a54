# Tail servo's filter resistor

## Failure

The filter between the replica pair's tail node TR and the tail servo's amplifier was 130 kOhm of
rhigh with 0.5 pF. Every circuit of the buffer must be built on sg13_lv MOS, rsil and cap_cmim,
and rhigh is none of them.

## Cause

rhigh gave the 65 to 90 ns that the filter needs in 24 um2. The same resistance in rsil is about
9 mm of 0.5 um line.

## Fix

XRs is now a PMOS in triode, XMrs (0.3/1.75 um, gate at VSS, source and well on TR), about
155 kOhm at tt and 115 to 200 kOhm over the corners, with the same 0.5 pF. The filter carries no
DC current, so every DC figure stays as it was, and on the five corners the loop gain, PSRR and
start-up figures of the buffer agreed with the rhigh filter to the printed digit.

rsil was tried first, 25 kOhm (ten legs of 187 um) with 2.4 pF (40 by 40 um), the least area
for the time constant. Its own capacitance, about 0.2 pF spread along the line, half of it on TR,
slowed TR's following of VREF. The step settled in 157, 275 and 252 ns at tt, ss_hot and ff_hot,
against 146, 242 and 245 ns with rhigh.

## Run

`signoff sim signoff/vilnestbuffer.toml step loopgain psrr --corner tt,ss_hot,ff_hot` with the
rsil filter, and `signoff sim signoff/vilnestbuffer.toml step loopgain psrr dacref` at the five
corners with the PMOS, on the circuits of `afae2f2`. The resistances are from an operating-point
deck of each resistor alone, 10 mV across it at the node's voltage at each corner.
