# IBIAS pass switch at ss_cold

## Failure

The first bias tree passed IBIAS to the VBN reference through an NMOS switch (w=2u l=0.13u) gated by EN. At ss_cold the IBIAS pin rose to 1.74 V, above the 1.08 V supply, because the ideal bench source forced its 10 uA through a switch that was barely on.

## Cause

The switch source sits at VBN (0.48 V at ss_cold), which leaves 0.6 V of gate drive against a slow, cold threshold raised by body effect. The switch then needs more voltage across it than a real current source could give.

## Fix

The series switch was removed. EN low now clamps IBIAS and VBN to VSS through two NMOS switches, so the 10 uA flows to ground with the pin below 10 mV at every corner. With EN high the clamps are off and the IBIAS current goes straight into the input stack.

## Run

Bias tree operating-point deck at ss_cold (failing), then the EN start-up transient at all five corners.
