# Level of the stage-2 cascode gate

## Failure

The first cascode on XM6 (24/0.5 um, gate from a 0.5/3 um diode at 2.5 uA) left XM6's drain D6
at 0.10 V at ss_cold and 0.14 V at tt, so XM6 ran at the edge of triode. With the trim at code 32
and no mismatch, OUT - VREF still moved by -519 uV at tt and -644 uV at ss_cold from 1.08 to
1.32 V, and the offset at code 32 rose from 0.5 to 1.6 mV at tt.

## Cause

The diode's VGS was only about 0.4 V above the cascode's own VGS at the low corners. In triode
the drain current of XM6 follows D6 closely, and D6 still moved 16 mV across the supply range,
partly because the diode's feed from VBP rose with VDD.

## Fix

The diode is 0.5/14 um at 1.25 uA, fed from the servoed VBP, and the cascode is 24/0.3 um in
XM6's 6 um fingers. D6 now sits at 0.19 V (ss_cold) to 0.36 V (ff_hot), and VBC moves by at most
2 mV from 1.08 to 1.32 V. A longer cascode held D6 no better, because most of D6's remaining
movement follows XM6's own current, which the stage-2 mirror ratio sets.

## Run

A scratch deck sweeping the supply from 1.08 to 1.32 V at code 32 on the schematics at the five
corners, printing D6, P2, VBC and the stage currents. It is not committed.
